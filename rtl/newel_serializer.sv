// Transmit 2:1 serializer

module newel_serializer #(
  parameter int Lanes = 9
) (
  input  logic                  clock,
  input  logic                  clock_fast,
  input  logic                  reset_n,
  input  logic                  fast_reset_n,
  input  logic [Lanes-1:0][15:0] word,
  output logic [Lanes-1:0][7:0]  serial
);

  logic toggle;
  logic toggle_seen;

  // Mark the word clock's edges in the fast domain
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      toggle <= 1'b0;
    else
      toggle <= ~toggle;
  end

  always_ff @(posedge clock_fast or negedge fast_reset_n) begin
    if (!fast_reset_n)
      toggle_seen <= 1'b0;
    else
      toggle_seen <= toggle;
  end

  // Send the low half between word edges and the high half on the word edge, when the word
  // register still holds the word that is leaving
  for (genvar lane = 0; lane < Lanes; lane++) begin : lanes
    always_ff @(posedge clock_fast or negedge fast_reset_n) begin
      if (!fast_reset_n)
        serial[lane] <= '0;
      else
        serial[lane] <= (toggle == toggle_seen) ? word[lane][15:8] : word[lane][7:0];
    end
  end

endmodule
