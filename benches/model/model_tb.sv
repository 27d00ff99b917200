// Times a read of the worst word on the real-number model.
`timescale 1ns / 1ps

module model_tb;

  localparam logic [3:0]  WORST = 4'd15;
  localparam logic [3:0]  NEAR  = 4'd0;
  localparam logic [15:0] WORD  = 16'h5C3A;

  logic        clk = 1'b0;
  logic        write = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q, qb;

  batram_model dut (.clk, .write, .a, .d, .q, .qb);

  always #5 clk = ~clk;

  // OUTPUT CHANGES
  realtime last_change = 0.0;

  always @(q or qb)
    last_change = $realtime;

  // SEQUENCE
  // Inputs move at the CLK fall, as the BIST launches them.
  task automatic cycle(input logic is_write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    write = is_write;
    a = address;
    d = data;
    @(posedge clk);
  endtask

  int errors = 0;
  realtime rise;

  initial begin
    cycle(1'b1, WORST, WORD);
    cycle(1'b1, NEAR, ~WORD);
    cycle(1'b0, NEAR, '0);
    cycle(1'b0, WORST, '0);
    rise = $realtime;
    @(negedge clk);
    @(negedge clk);

    if (q !== WORD)   errors++;
    if (qb !== ~WORD) errors++;
    $display("model_readback_errors = %0d", errors);
    if (errors == 0 && last_change > rise)
      $display("access_ns = %.4f", last_change - rise);
    $display("split_mv = %.3f", dut.split_mv);
    $display("margin_mv = %.2f", dut.margin_mv);
    $finish;
  end

endmodule
