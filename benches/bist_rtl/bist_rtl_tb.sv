// Self-checking bench of the BIST around the real-number macro model, clean and with faults.
`timescale 1ns / 1ps

// One BIST and one model, with the fault that Fault names put in by the bench.
module bist_case #(parameter Fault = "none") (
  input  logic       clk,
  input  logic       rst_n,
  output logic       done,
  output logic [9:0] bit_errors
);

  logic        write;
  logic [3:0]  a;
  logic [15:0] d;
  logic [3:0]  a_macro;
  logic [15:0] q_macro;
  logic [15:0] qb_macro;
  logic [15:0] q;
  logic [15:0] qb;

  bist core (
    .clk        (clk),
    .rst_n      (rst_n),
    .q_hi       (q),
    .q_lo       (q),
    .qb_hi      (qb),
    .qb_lo      (qb),
    .done       (done),
    .write      (write),
    .a          (a),
    .d          (d),
    .bit_errors (bit_errors)
  );

  batram_model macro (
    .clk   (clk),
    .write (write),
    .a     (a_macro),
    .d     (d),
    .q     (q_macro),
    .qb    (qb_macro)
  );

  // FAULTS ON THE PINS
  assign a_macro = (Fault == "address_bit") ? {a[3], 1'b0, a[1:0]} : a;
  assign q       = q_macro;
  assign qb      = (Fault == "qb_bit") ? {qb_macro[15:4], 1'b1, qb_macro[2:0]} : qb_macro;

  // FAULTS IN THE ARRAY
  // The model writes its array at the CLK rise, so these writes go in 1 ps
  // later and are what the next read finds.
  logic [15:0] word;

  generate
    if (Fault == "stuck_bit") begin : stuck_cell
      always @(posedge clk)
        #0.001 macro.memory[6][9] = 1'b1;
    end

    // Row 13's word line also rises on writes to word 2, and reads see row
    // 2 alone, the case that the pattern {a, ~a, a, ~a} let through.
    if (Fault == "doubled_row") begin : doubled_row
      always @(posedge clk)
        if (write === 1'b1 && a === 4'd2) begin
          word = d;
          #0.001 macro.memory[13] = word;
        end
    end
  endgenerate

endmodule


module bist_rtl_tb;

  localparam int Cases = 5;
  localparam int CycleLimit = 100;   // done rises 65 CLK rises after reset

  logic clk;
  logic rst_n;
  logic done [Cases];
  logic [9:0] bit_errors [Cases];

  // CASES
  bist_case #(.Fault("none"))        clean       (clk, rst_n, done[0], bit_errors[0]);
  bist_case #(.Fault("stuck_bit"))   stuck_bit   (clk, rst_n, done[1], bit_errors[1]);
  bist_case #(.Fault("address_bit")) address_bit (clk, rst_n, done[2], bit_errors[2]);
  bist_case #(.Fault("doubled_row")) doubled_row (clk, rst_n, done[3], bit_errors[3]);
  bist_case #(.Fault("qb_bit"))      qb_bit      (clk, rst_n, done[4], bit_errors[4]);

  string names [Cases] = '{"clean", "stuck_bit", "address_bit", "doubled_row", "qb_bit"};

  // CLOCK AND RESET
  // 100 MHz with rises at 5 ns and every 10 ns after. rst_n falls 1 ns in,
  // once the BIST's processes wait on it, and rises between the first rise
  // and fall.
  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  initial begin
    #1 rst_n = 1'b0;
    #6.5 rst_n = 1'b1;
  end

  // VERDICT
  int cycles;
  int failures;
  int done_cycle [Cases];
  logic behaved;
  string verdict;

  initial begin
    failures = 0;
    for (int i = 0; i < Cases; i++)
      done_cycle[i] = 0;

    wait (rst_n === 1'b1);
    for (cycles = 1; cycles <= CycleLimit; cycles++) begin
      @(posedge clk);
      #2.5;
      for (int i = 0; i < Cases; i++)
        if (done[i] === 1'b1 && done_cycle[i] == 0)
          done_cycle[i] = cycles;
    end

    for (int i = 0; i < Cases; i++) begin
      if (i == 0)
        behaved = (done[i] === 1'b1) && (bit_errors[i] === 10'd0);
      else
        behaved = (done[i] === 1'b1) && ((^bit_errors[i]) !== 1'bx) && (bit_errors[i] !== 10'd0);
      verdict = "behaved";
      if (!behaved) begin
        verdict = "did not behave";
        failures++;
      end
      $display("case %-12s done %b after %0d cycles, bit_errors %0d, %s", names[i], done[i],
               done_cycle[i], bit_errors[i], verdict);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
