// PRBS7 generator

module newel_prbs7_generator #(
  parameter logic [6:0] Seed = 7'h7f
) (
  input  logic        clock,
  input  logic        reset_n,
  output logic [15:0] word
);

  logic [6:0] state;

  // Step x^7 + x^6 + 1 sixteen bits ahead, bit 0 sent first
  function automatic logic [22:0] advance(input logic [6:0] from);
    logic [6:0]  shift;
    logic [15:0] bits;
    shift = from;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      bits[bit_index] = shift[6] ^ shift[5];
      shift = {shift[5:0], shift[6] ^ shift[5]};
    end
    return {shift, bits};
  endfunction

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state <= Seed;
      word  <= '0;
    end else begin
      {state, word} <= advance(state);
    end
  end

endmodule
