// Reset test of the BIST, every output known while rst_n is low.
`timescale 1ns / 1ps

module bist_reset_tb;

  logic        clk;
  logic        rst_n;
  logic [15:0] q;
  logic        done;
  logic        write;
  logic [3:0]  a;
  logic [15:0] d;
  logic [9:0]  bit_errors;

  bist dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .q_hi       (q),
    .q_lo       (q),
    .qb_hi      (~q),
    .qb_lo      (~q),
    .done       (done),
    .write      (write),
    .a          (a),
    .d          (d),
    .bit_errors (bit_errors)
  );

  // OUTPUT CHECK
  logic [31:0] outputs;
  logic [31:0] unknown;         // bits seen as X or Z at any check
  int          checks;

  assign outputs = {done, write, a, d, bit_errors};

  task automatic check(input string phase);
    logic [31:0] bad;
    for (int i = 0; i < 32; i++)
      bad[i] = (outputs[i] !== 1'b0) && (outputs[i] !== 1'b1);
    if (bad != 0)
      $display("%s: unknown bits %b", phase, bad);
    unknown |= bad;
    checks++;
  endtask

  task automatic run_clock(input int cycles, input string phase);
    repeat (cycles) begin
      #5 clk = 1'b1;
      #2.5 check(phase);
      #2.5 clk = 1'b0;
      #2.5 check(phase);
    end
  endtask

  task automatic run_march(input int cycles);
    repeat (cycles) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
  endtask

  // SEQUENCE
  // rst_n goes low 1 ns in, after the BIST's processes are waiting, so the
  // X-to-0 edge is seen. Q and QB stay unknown throughout reset, as they are
  // before the macro's first read.
  initial begin
    unknown = '0;
    checks  = 0;
    clk     = 1'b0;
    q       = 'x;
    #1 rst_n = 1'b0;

    #4 check("clock stopped low");
    #100 check("clock stopped low");
    run_clock(8, "clock running");
    #5 clk = 1'b1;
    #5 check("clock stopped high");
    #100 check("clock stopped high");

    // Back into reset from the middle of the march, clock stopped
    #2.5 clk = 1'b0;
    q = 16'h0000;
    #2.5 rst_n = 1'b1;
    run_march(20);
    #1 rst_n = 1'b0;
    #1 check("reset in the march");
    q = 'x;
    run_clock(4, "reset in the march");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
