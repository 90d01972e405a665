// Receive 1:2 deserializer

module newel_deserializer #(
  parameter int Pins = 8
) (
  input  logic                  clock,
  input  logic                  clock_fast,
  input  logic                  reset_n,
  input  logic                  fast_reset_n,
  input  logic [Pins-1:0][7:0]  beat,
  output logic [Pins-1:0][15:0] word
);

  logic [Pins-1:0][7:0] newest;
  logic [Pins-1:0][7:0] previous;

  always_ff @(posedge clock_fast or negedge fast_reset_n) begin
    if (!fast_reset_n) begin
      newest   <= '0;
      previous <= '0;
    end else begin
      newest   <= beat;
      previous <= newest;
    end
  end

  // Pair the last two beats, the older one in the low half. The pairing phase is left to
  // the bit alignment, which rotates over a whole word.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      word <= '0;
    else
      for (int pin = 0; pin < Pins; pin++)
        word[pin] <= {newest[pin], previous[pin]};
  end

endmodule
