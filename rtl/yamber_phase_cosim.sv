// Conversion control for d_cosim

`timescale 1ns / 1ps

// ngspice's d_cosim lists vector bits from the most significant down.
// The 33 outputs are bit 32 (drive) and bits 31 to 0, in two ports: ngspice's Verilator shim
// reads a port's bits with a 32-bit shift, so no port may be wider than 32 bits. Verilator
// declares the 1-bit port before the 32-bit one, so d_cosim lists digital_out_msb first; the
// cosim target checks that order in the generated port list.
// The trim code is tied to 0 and its outputs left open: the benches drive the DAC's code pins.
module yamber_phase_cosim (
  input  logic [9:0]  digital_in,
  output logic        digital_out_msb,
  output logic [31:0] digital_out
);

  yamber_phase_ctrl control (
    .clk          (digital_in[9]),
    .clk_cco      (digital_in[8]),
    .rst_n        (digital_in[7]),
    .start        (digital_in[6]),
    .cal_mode     (digital_in[5]),
    .trim_mode    (digital_in[4]),
    .log2_periods (digital_in[3:0]),
    .trim         (6'd0),
    .drive        (digital_out_msb),
    .cal_p        (digital_out[31]),
    .cal_n        (digital_out[30]),
    .cal_dump     (digital_out[29]),
    .busy         (digital_out[28]),
    .done         (digital_out[27]),
    .over         (digital_out[26]),
    .no_signal    (digital_out[25]),
    .bad_setting  (digital_out[24]),
    .phase        (digital_out[23:8]),
    .freq_count   (digital_out[7:0]),
    .code         (),
    .code_n       ()
  );

endmodule
