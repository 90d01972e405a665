// PRBS7 generator

module newel_prbs7_generator #(
  parameter logic [6:0] Seed = 7'h7f
) (
  input  logic        clock,
  input  logic        reset_n,
  output logic [15:0] word
);

  logic [6:0] state;
  logic [6:0] next_state;
  logic [15:0] next_word;

  // Step x^7 + x^6 + 1 sixteen bits ahead, bit 0 sent first
  always_comb begin
    logic [6:0] shift;
    shift = state;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      next_word[bit_index] = shift[6] ^ shift[5];
      shift = {shift[5:0], shift[6] ^ shift[5]};
    end
    next_state = shift;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state <= Seed;
      word  <= '0;
    end else begin
      state <= next_state;
      word  <= next_word;
    end
  end

endmodule
