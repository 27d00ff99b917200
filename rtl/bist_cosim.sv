// Port vectors of the BIST for the d_cosim instance in the bist testbench.
module bist_cosim (
  input  logic [1:0]  control,   // {clk, rst_n}
  input  logic [31:0] q_levels,  // {q_hi, q_lo}
  input  logic [31:0] qb_levels, // {qb_hi, qb_lo}
  output logic [31:0] outputs    // {done, write, a, d, bit_errors}
);

  // The ngspice shim sets input bits with 32-bit shifts, so no port may be
  // wider than 32 bits. Verilator lists ports by width class and then in
  // declaration order, so the narrow vector is declared first.
  bist core (
    .clk        (control[1]),
    .rst_n      (control[0]),
    .q_hi       (q_levels[31:16]),
    .q_lo       (q_levels[15:0]),
    .qb_hi      (qb_levels[31:16]),
    .qb_lo      (qb_levels[15:0]),
    .done       (outputs[31]),
    .write      (outputs[30]),
    .a          (outputs[29:26]),
    .d          (outputs[25:10]),
    .bit_errors (outputs[9:0])
  );

endmodule
