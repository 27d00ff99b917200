// March self-test for the Batram macro, counting wrong and missing output bits.
module bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] q_hi,        // Q above 90% of VDD
  input  logic [15:0] q_lo,        // Q above 10% of VDD
  input  logic [15:0] qb_hi,
  input  logic [15:0] qb_lo,
  output logic        done,
  output logic        write,
  output logic [3:0]  a,
  output logic [15:0] d,
  output logic [9:0]  bit_errors
);

  localparam logic [6:0] Operations = 7'd64;
  localparam logic [6:0] ExpectedCompares = 7'd48;
  localparam logic [11:0] ErrorLimit = 12'd1023;

  logic [6:0]  step;          // operations launched
  logic        launched;      // an operation went out at the last CLK fall
  logic        pending;       // a compare is due at this CLK rise
  logic        read_seen;
  logic [15:0] expected;      // word of the last read
  logic [6:0]  compares;

  // MARCH DECODE
  function automatic logic [15:0] pattern(input logic [3:0] address);
    return {address, ~address, address, ~address};
  endfunction

  logic [4:0]  sweep;
  logic        next_write;
  logic [3:0]  next_a;
  logic [15:0] next_d;

  assign sweep = step[4:0] - 5'd16;

  // Reads drive D with the complement of the word they expect, so a macro
  // that writes during a read returns a wrong word instead of an echo of D.
  always_comb begin
    if (step < 7'd16) begin
      next_write = 1'b1;
      next_a     = step[3:0];
      next_d     = pattern(next_a);
    end else if (step < 7'd48) begin
      next_write = sweep[0];
      next_a     = sweep[4:1];
      next_d     = ~pattern(next_a);
    end else begin
      next_write = 1'b0;
      next_a     = ~step[3:0];
      next_d     = pattern(next_a);
    end
  end

  // LAUNCH ON CLK FALL
  // The macro samples at the rise, so A, D and WRITE have half a cycle to settle.
  // Reset is asynchronous so that the macro sees a read of word 0 as soon as
  // rst_n is low, with or without CLK. rst_n must rise away from both CLK edges.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step     <= '0;
      launched <= 1'b0;
      write    <= 1'b0;
      a        <= '0;
      d        <= '0;
    end else if (step < Operations) begin
      step     <= step + 7'd1;
      launched <= 1'b1;
      write    <= next_write;
      a        <= next_a;
      d        <= next_d;
    end else begin
      launched <= 1'b0;
    end
  end

  // OUTPUT CHECK
  // Both bridge copies must equal the expected level, so a mid-rail output fails.
  logic [15:0] q_wrong;
  logic [15:0] qb_wrong;
  logic [5:0]  wrong_bits;

  assign q_wrong  = (q_hi ^ expected) | (q_lo ^ expected);
  assign qb_wrong = (qb_hi ^ ~expected) | (qb_lo ^ ~expected);

  always_comb begin
    wrong_bits = '0;
    for (int i = 0; i < 16; i++)
      wrong_bits = wrong_bits + 6'(q_wrong[i]) + 6'(qb_wrong[i]);
  end

  // ERROR COUNT
  // At the end every compare that was due and not made counts as 32 wrong bits.
  logic        finish;
  logic [6:0]  compares_made;
  logic [6:0]  shortfall;
  logic [11:0] error_sum;

  assign finish        = (step == Operations) && !launched;
  assign compares_made = compares + 7'(pending);
  assign shortfall     = (finish && compares_made < ExpectedCompares)
                         ? ExpectedCompares - compares_made : '0;
  assign error_sum     = 12'(bit_errors) + (pending ? 12'(wrong_bits) : '0)
                         + {shortfall, 5'b0};

  // COMPARE ON CLK RISE
  // A read captured at one rise is compared at the next, and a write's cycle
  // checks that Q still holds the last word read.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending    <= 1'b0;
      read_seen  <= 1'b0;
      expected   <= '0;
      compares   <= '0;
      bit_errors <= '0;
      done       <= 1'b0;
    end else if (!done) begin
      compares   <= compares_made;
      bit_errors <= (error_sum > ErrorLimit) ? ErrorLimit[9:0] : error_sum[9:0];
      pending    <= launched && (!write || read_seen);
      done       <= finish;
      if (launched && !write) begin
        expected  <= ~d;
        read_seen <= 1'b1;
      end
    end
  end

endmodule
