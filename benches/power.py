"""Readout power: transistors, plus the routed logic's Liberty estimate."""

import os
import re
import subprocess
from pathlib import Path

import readout
from measure import power as power_report

# one whole drive period once the ring runs: from 0.15 us on, the average moves by
# less than 0.01 % with the window's start
START = 0.25e-6
PERIODS = 1

# the flow's results, the typical Liberty and the power bench's scope
RESULTS = "orfs/results/ihp-sg13g2/yamber_phase_ctrl/base"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SCOPE = "yamber_phase_power_tb/dut"
FLOW_MINUTES = 30


def start_flow():
    """flow/run.sh into the bench's own folder, in the background (two threads)."""
    build = readout.folder() / "flow"
    log = (readout.folder() / "flow.log").open("w")
    print(f"running the flow (flow/run.sh), log in {readout.folder() / 'flow.log'}", flush=True)
    return subprocess.Popen(["bash", str(readout.ROOT / "flow/run.sh"), str(build)], cwd=readout.ROOT,
                            stdout=log, stderr=subprocess.STDOUT)


def step(name, command, log, cwd=None, env=None, minutes=10):
    """One tool run with its output and errors in log; a failure raises BenchError."""
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise readout.BenchError(f"{name} ran over {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise readout.BenchError(f"{name} failed (exit {result.returncode}); see {log}")


def routed_power(flow):
    """The routed logic's power from OpenSTA, activity from a VCD of the routed netlist's conversion."""
    try:
        status = flow.wait(timeout=FLOW_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise readout.BenchError(f"the flow ran over {FLOW_MINUTES} minutes") from error
    if status != 0:
        raise readout.BenchError(f"flow/run.sh failed (exit {status}); see {readout.folder() / 'flow.log'}")
    results = readout.folder() / "flow" / RESULTS
    liberty = Path(readout.setting("root", prefix="PDK_")) / LIBERTY
    for path in (results / "6_final.odb", results / "6_final.v", results / "6_final.spef", liberty):
        if not path.is_file():
            raise readout.BenchError(f"missing file {path}")
    print("flow done: routed netlist and parasitics in", results, flush=True)

    # 6_final.v with the router's antenna diodes, under the synthesised netlist's name
    gate = readout.folder() / "gate"
    gate.mkdir(exist_ok=True)
    netlist = gate / "yamber_phase_ctrl.netlist.v"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, YP_ODB=str(results / "6_final.odb"), YP_NETLIST=str(netlist))
    step("OpenROAD", ["openroad", "-no_splash", "-no_init", "-exit", str(readout.ROOT / "benches/routed_netlist.tcl")],
         gate / "netlist.log", env=env)
    diodes = re.findall(r"^antenna_diodes = (\d+)$", (gate / "netlist.log").read_text(), re.M)
    if len(diodes) != 1 or not netlist.is_file():
        raise readout.BenchError(f"the routed netlist was not written; see {gate / 'netlist.log'}")
    count = int(diodes[0])
    print(f"routed netlist: 6_final.v with the router's {count} antenna diode{'' if count == 1 else 's'}, "
          "written from 6_final.odb", flush=True)

    # the conversion of make -C rtl power on that netlist; -o keeps make from
    # synthesising it again
    print("simulating a 16-period conversion on the routed netlist (Icarus, the cells' functional models)",
          flush=True)
    step("the routed netlist's conversion",
         ["make", "-s", "-C", str(readout.ROOT / "rtl"), f"BUILD={gate}", "-o", str(netlist), str(gate / "power.vcd")],
         gate / "make.log")
    vcd = gate / "power.vcd"
    if not vcd.is_file():
        raise readout.BenchError(f"missing file {vcd}")
    window = [line for line in (gate / "power_sim.log").read_text().splitlines() if line.startswith("window ")]
    if len(window) != 1:
        raise readout.BenchError(f"no conversion result in {gate / 'power_sim.log'}")
    print(f"conversion on the routed netlist: {window[0]}", flush=True)

    print("estimating the routed logic's power with OpenSTA", flush=True)
    env = dict(os.environ, YP_LIBERTY=str(liberty), YP_NETLIST=str(netlist),
               YP_SPEF=str(results / "6_final.spef"), YP_VCD=str(vcd), YP_SCOPE=SCOPE)
    log = readout.folder() / "logic_power.log"
    step("OpenSTA", ["sta", "-no_splash", "-exit", str(readout.ROOT / "benches/logic_power.tcl")], log,
         cwd=readout.folder(), env=env)
    report = power_report.load(log)

    # every pin takes its activity from the VCD; the SPEF misses only dummy loads' open outputs
    if report.unannotated:
        raise readout.BenchError(f"the VCD leaves {len(report.unannotated)} pins unannotated, "
                                 f"{', '.join(report.unannotated[:5])} first; see {log}")
    loads, unwired = power_report.unwired_loads(report)
    if unwired:
        raise readout.BenchError(f"the SPEF leaves out {len(unwired)} drivers, {', '.join(unwired[:5])} first; see {log}")
    annotated = ", ".join(f"{count} pins from the {origin.upper()}" for origin, count in sorted(report.origins.items())
                          if origin != "unannotated")
    print(f"activity: {annotated}, none unannotated (the clock trees' buffers included)")
    print("parasitics: every driver's net from the SPEF" + (f" but the {len(loads)} open outputs of the clock "
                                                             "trees' dummy loads, which drive no wire" if loads else ""))

    groups = power_report.groups(report)
    for group in groups:
        cells = ", ".join(f"{count} {ref}" for ref, count in sorted(group.refs.items(), key=lambda item: -item[1])[:4])
        loads_text = {0: "", 1: ", 1 of them a dummy load"}.get(group.loads, f", {group.loads} of them dummy loads")
        print(f"power_group {group.name}: {group.mw:.4f} mW, {group.cells} cells{loads_text} ({cells})")
    trees = [group for group in groups if group.name.startswith("clock tree")]
    print(f"power_group all {len(trees)} clock trees: {sum(group.mw for group in trees):.4f} mW, "
          f"{sum(group.cells for group in trees)} cells")
    print("the logic's power is a Liberty estimate from OpenSTA (typical 1.2 V 25 C cells, activity "
          "from the routed netlist's VCD, parasitics from its SPEF), not a transistor simulation", flush=True)
    return report.total_w * 1e3


def bench():
    flow = start_flow()
    try:
        vdd = readout.supply()
        code = readout.trim_search(35, 1.3e-3, vdd).code

        # supply current over whole drive periods in normal mode
        stop_time = START + PERIODS * readout.PERIOD
        body = readout.readout(code, "normal", None, 35, 1.3e-3, vdd) + readout.kick() + ".save i(vdd)\n"
        control = (f"tran {readout.STEP:.3e} {stop_time + 5e-9:.4e}\n"
                   f"meas tran supply_current avg i(vdd) from={START:.4e} to={stop_time:.4e}")
        figures, _ = readout.run("power", readout.deck("power", body, control))
        if "supply_current" not in figures:
            raise readout.BenchError("supply current was not measured")
        analog = -figures["supply_current"] * vdd * 1e3
        print(f"analog power {analog:.4f} mW; waiting for the flow", flush=True)
        logic = routed_power(flow)
    finally:
        # after a failure the flow may still run: its tools share the bench's process
        # group, which the sign-off ends as a whole once the bench exits
        if flow.poll() is None:
            flow.terminate()
    print(f"analog_power_mw = {analog:.4f}")
    print(f"logic_power_mw = {logic:.4f}")
    print(f"readout_power_mw = {analog + logic:.4f}")
    print(f"readout_power_routed_mw = {analog + logic:.4f}")


readout.main(bench)
