// PRBS7 checker

module newel_prbs7_checker (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] word,
  input  logic        count_enable,
  input  logic        count_clear,
  output logic        word_error,
  output logic [15:0] error_count
);

  logic [6:0] history;
  logic [15:0] mismatch;
  logic [4:0] mismatch_count;

  // Predict every bit from the seven received before it, so the checker locks by itself
  always_comb begin
    logic [22:0] stream;
    stream = {word, history};
    mismatch_count = '0;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      mismatch[bit_index] = stream[bit_index + 7] ^ stream[bit_index + 1] ^ stream[bit_index];
      mismatch_count += 5'(mismatch[bit_index]);
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      history     <= '0;
      word_error  <= 1'b0;
      error_count <= '0;
    end else begin
      history    <= word[15:9];
      word_error <= |mismatch;

      // Count saturates at the top
      if (count_clear)
        error_count <= '0;
      else if (count_enable && error_count <= 16'hffff - 16'(mismatch_count))
        error_count <= error_count + 16'(mismatch_count);
      else if (count_enable)
        error_count <= 16'hffff;
    end
  end

endmodule
