// Channel internals shared by the model's sources

#ifndef NEWEL_CHANNEL_H
#define NEWEL_CHANNEL_H

#include <complex>
#include <vector>

#include "newel_model.h"

namespace newel {

// Series resistance of the whole line at DC
double channel_resistance_ohm(const Channel& channel);

// In place, unscaled, length a power of two
void inverse_fft(std::vector<std::complex<double>>& values);

// Response to a unit step with a linear ramp of ramp_s (0 to 100%) that starts at time 0, from a
// one-sided response sampled every frequency_step_hz from DC; count samples of 1/(count step) each
std::vector<double> ramp_step_response(const std::vector<std::complex<double>>& response,
                                       double frequency_step_hz, double ramp_s, size_t count);

}  // namespace newel

#endif
