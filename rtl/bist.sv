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
  // The low nibble is fixed so that no word's complement is another word's
  // pattern, and a write that also lands on the complement address shows.
  function automatic logic [15:0] pattern(input logic [3:0] address);
    return {address, ~address, address, 4'b0101};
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

  assign q_wrong  = (q_hi ^ expected) | (q_lo ^ expected);
  assign qb_wrong = (qb_hi ^ ~expected) | (qb_lo ^ ~expected);

  // ERROR COUNT
  // Q settles late in the cycle, so the wrong bits are registered at the
  // compare rise and counted at the next one, and done rises with the last
  // count. At the end every compare that was due and not made counts as 32
  // wrong bits.
  logic        finish;
  logic        finish_seen;    // finish, taken at a rise
  logic [31:0] wrong;          // wrong Q and QB bits of the last compare
  logic [6:0]  shortfall;
  logic [11:0] error_sum;

  function automatic logic [5:0] count_ones(input logic [31:0] bits);
    logic [5:0] sums [32];
    for (int i = 0; i < 32; i++)
      sums[i] = 6'(bits[i]);
    for (int width = 16; width > 0; width = width / 2)
      for (int i = 0; i < width; i++)
        sums[i] = sums[2 * i] + sums[2 * i + 1];
    return sums[0];
  endfunction

  assign finish    = (step == Operations) && !launched;
  assign shortfall = (finish_seen && compares < ExpectedCompares)
                     ? ExpectedCompares - compares : '0;
  assign error_sum = 12'(bit_errors) + 12'(count_ones(wrong)) + {shortfall, 5'b0};

  // COMPARE ON CLK RISE
  // A read captured at one rise is compared at the next, and a write's cycle
  // checks that Q still holds the last word read.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending     <= 1'b0;
      read_seen   <= 1'b0;
      expected    <= '0;
      compares    <= '0;
      wrong       <= '0;
      finish_seen <= 1'b0;
      bit_errors  <= '0;
      done        <= 1'b0;
    end else if (!done) begin
      pending     <= launched && (!write || read_seen);
      compares    <= compares + 7'(pending);
      wrong       <= pending ? {q_wrong, qb_wrong} : '0;
      finish_seen <= finish;
      bit_errors  <= (error_sum > ErrorLimit) ? ErrorLimit[9:0] : error_sum[9:0];
      done        <= finish_seen;
      if (launched && !write) begin
        expected  <= ~d;
        read_seen <= 1'b1;
      end
    end
  end

endmodule
