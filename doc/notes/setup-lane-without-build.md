# Set-up: lane run without its builds

On a fresh clone, `make setup` and then `make lane CORNER=tt` ran for 20 minutes and failed. `make lane` called `signoff sim` directly, so nothing built the model command (`build/model/newel_model`) or the byte bench, and the lane bench found the missing model command only after its transient, when it compared the model with the transistors. The blocks bench went further: with no byte bench it took the codes from its own searches instead of the logic, and with no model command it printed no model figures and ended as passed.

## Fix

`make lane`, `make blocks`, `make crossed` and `make signoff` now build the model and the byte bench first (`make build`), and `make build` and `make test` run the set-up once a clone (`make setup`, marked by `build/setup.done`). Before their first simulation the blocks and lane benches check that ngspice, make and Verilator are on the path and that the model command, the byte bench build (`build/logic/obj/newel_byte_bench`), the byte bench script and the channel deck are there, and stop with one line that names every missing part. The codes always come from the logic trained on the model: a missing or failing byte bench and a missing model command end the bench with an error.

In a fresh clone under `/tmp`, `make lane CORNER=tt` installed and built what it needed and passed its start checks, and its first block decks were running 2 minutes after the command.
