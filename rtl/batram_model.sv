// Real-number read model of the Batram macro, its timing and sense margin taken from block runs.
`timescale 1ns / 1ps

module batram_model (
  input  logic        clk,
  input  logic        write,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q,
  output logic [15:0] qb
);

  // BLOCK FIGURES
  // Given as plusargs by the bench that made the block runs, at one corner.
  real clk_to_wl_ns;            // CLK rise to the far-end word line at 50%
  real wl_to_sae_ns;            // far-end word line to SAE at 50%
  real sae_to_q_ns;             // SAE to Q at 50%
  real bitline_slew_mv_per_ns;  // one extracted column with its column circuits
  real bitline_onset_ns;        // same column, start of the slew's line after the far-end word line
  real bitline_full_mv;         // same column, once its low bitline is at ground
  real bitline_knee;            // same column, from the time to a deeper split
  real offset_sigma_mv;         // Pelgrom, input pair and latch pair

  // EQUATIONS
  real access_ns;
  real split_line_mv;
  real split_mv;
  real margin_mv;

  function automatic real figure(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "batram_model: plusarg +%s=<number> is missing", name);
    return value;
  endfunction

  initial begin
    clk_to_wl_ns           = figure("clk_to_wl_ns");
    wl_to_sae_ns           = figure("wl_to_sae_ns");
    sae_to_q_ns            = figure("sae_to_q_ns");
    bitline_slew_mv_per_ns = figure("bitline_slew_mv_per_ns");
    bitline_onset_ns       = figure("bitline_onset_ns");
    bitline_full_mv        = figure("bitline_full_mv");
    bitline_knee           = figure("bitline_knee");
    offset_sigma_mv        = figure("offset_sigma_mv");

    access_ns     = clk_to_wl_ns + wl_to_sae_ns + sae_to_q_ns;
    // The split runs along the slew from its onset and bends onto the full split.
    split_line_mv = bitline_slew_mv_per_ns * (wl_to_sae_ns - bitline_onset_ns);
    if (split_line_mv <= 0.0)
      split_mv = 0.0;
    else
      split_mv = split_line_mv / (1.0 + (split_line_mv / bitline_full_mv) ** bitline_knee) ** (1.0 / bitline_knee);
    margin_mv     = split_mv - 6.0 * offset_sigma_mv;
  end

  // ARRAY
  logic [15:0] memory [16];

  initial begin
    for (int word = 0; word < 16; word++)
      memory[word] = 'x;
    q  = 'x;
    qb = 'x;
  end

  // ACCESS
  // Inputs are taken at the CLK rise. A read with a negative margin resolves
  // to an unknown word, and Q holds through writes.
  logic [15:0] word_read;

  always @(posedge clk) begin
    if (write === 1'b1) begin
      memory[a] = d;
    end else if (write === 1'b0) begin
      word_read = (margin_mv >= 0.0) ? memory[a] : 'x;
      q  <= #(access_ns) word_read;
      qb <= #(access_ns) ~word_read;
    end else begin
      q  <= #(access_ns) 'x;
      qb <= #(access_ns) 'x;
    end
  end

endmodule
