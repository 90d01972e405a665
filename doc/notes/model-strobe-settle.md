# Model: a strobe that never settles stopped the byte bench

With the planted fault that loses the weight-32 pull-up finger, `make training-check` at ss must end with the training in error, because the pull-up code leaves its design range. In the clean-clone `.ci/run` of commit 1c22404 the patched copy stopped instead: the byte bench exited with "the strobe does not settle after its last edge". The model now times each bit from the running strobe's crossing, and at a driver code whose legs lack the lost finger the strobe's pattern never reaches its final level, so that search threw a `std::runtime_error`. The byte bench treats a pad waveform that the model cannot place as random bits, and it catches only `std::out_of_range` for that, so the new case fell through.

The model now throws `std::out_of_range` there too, as it does for a sample outside the modelled pattern.
