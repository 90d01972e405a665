// Bit alignment of one pin

module newel_bit_align (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] word,
  input  logic [3:0]  rotation,
  input  logic [1:0]  word_delay,
  output logic [15:0] aligned,
  output logic        marker_found,
  output logic [3:0]  marker_rotation
);

  logic [15:0] previous;
  logic        older_bit;
  logic [32:0] window;
  logic [15:0] rotated;
  logic [2:0][15:0] delayed;
  logic        found;
  logic [3:0]  found_rotation;

  assign window  = {word, previous, older_bit};
  assign rotated = window[6'(rotation) + 6'd1 +: 16];

  // Find a zero, eight ones and eight zeros in time order: the framing word 0x00FF after a zero
  always_comb begin
    found          = 1'b0;
    found_rotation = '0;
    for (int offset = 0; offset < 16; offset++) begin
      if (window[offset +: 17] == 17'b0000_0000_1111_1111_0) begin
        found          = 1'b1;
        found_rotation = 4'(offset);
      end
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      previous        <= '0;
      older_bit       <= 1'b0;
      delayed         <= '0;
      aligned         <= '0;
      marker_found    <= 1'b0;
      marker_rotation <= '0;
    end else begin
      previous        <= word;
      older_bit       <= previous[15];
      delayed         <= {delayed[1:0], rotated};
      aligned         <= delayed[word_delay];
      marker_found    <= found;
      marker_rotation <= found_rotation;
    end
  end

endmodule
