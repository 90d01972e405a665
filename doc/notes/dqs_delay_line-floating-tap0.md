# DQS delay line: output stopped at code 0

When tap 0 was moved onto the line input, the multiplexer gate for tap 0 still named the old `tap0` net, which no longer had a driver. Selecting code 0 left that gate's output stuck low and the line output stopped toggling at tt. The multiplexer now reads tap 0 from `in`, and the read-back of every measured code catches a line that stops.
