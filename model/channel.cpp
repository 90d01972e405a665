// Coupled channel by chain matrices

#include <array>
#include <cmath>
#include <stdexcept>

#include "channel.h"
#include "newel_model.h"

namespace newel {

namespace {

using Complex = std::complex<double>;
using Matrix2 = std::array<std::array<Complex, 2>, 2>;
using Matrix4 = std::array<std::array<Complex, 4>, 4>;

const double kPi = 3.14159265358979323846;
const Complex kJ(0.0, 1.0);

Matrix4 identity4() {
  Matrix4 result{};
  for (int i = 0; i < 4; ++i) result[i][i] = 1.0;
  return result;
}

Matrix4 multiply(const Matrix4& left, const Matrix4& right) {
  Matrix4 result{};
  for (int i = 0; i < 4; ++i) {
    for (int k = 0; k < 4; ++k) {
      for (int j = 0; j < 4; ++j) result[i][j] += left[i][k] * right[k][j];
    }
  }
  return result;
}

Matrix2 multiply(const Matrix2& left, const Matrix2& right) {
  Matrix2 result{};
  for (int i = 0; i < 2; ++i) {
    for (int j = 0; j < 2; ++j) result[i][j] = left[i][0] * right[0][j] + left[i][1] * right[1][j];
  }
  return result;
}

Matrix2 add(const Matrix2& left, const Matrix2& right) {
  Matrix2 result;
  for (int i = 0; i < 2; ++i) {
    for (int j = 0; j < 2; ++j) result[i][j] = left[i][j] + right[i][j];
  }
  return result;
}

Matrix2 inverse(const Matrix2& matrix) {
  const Complex determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0];
  if (std::abs(determinant) == 0.0) throw std::runtime_error("singular channel termination");
  return {{{matrix[1][1] / determinant, -matrix[0][1] / determinant},
           {-matrix[1][0] / determinant, matrix[0][0] / determinant}}};
}

Matrix2 block(const Matrix4& matrix, int row, int column) {
  Matrix2 result;
  for (int i = 0; i < 2; ++i) {
    for (int j = 0; j < 2; ++j) result[i][j] = matrix[2 * row + i][2 * column + j];
  }
  return result;
}

// A, B, C, D of a uniform line of per-metre impedance and admittance
std::array<Complex, 4> line_chain(Complex impedance, Complex admittance, double length) {
  const Complex gamma = std::sqrt(impedance * admittance);
  const Complex characteristic = std::sqrt(impedance / admittance);
  const Complex cosh = std::cosh(gamma * length);
  const Complex sinh = std::sinh(gamma * length);
  return {cosh, characteristic * sinh, sinh / characteristic, cosh};
}

// Symmetric coupled pair from its even and odd modes
Matrix4 segment_chain(const Segment& segment, double frequency, bool strobe_pair) {
  const double omega = 2 * kPi * frequency;
  const double coupling = strobe_pair ? segment.coupling_dqs : segment.coupling_dq;

  // R = Rdc + Rs sqrt(f) (1 + j), G = omega C tan(delta)
  const Complex resistance = segment.rdc_ohm + segment.rs_ohm * std::sqrt(frequency) * Complex(1.0, 1.0);
  const Complex z_self = resistance + kJ * omega * segment.inductance_h;
  const Complex z_mutual = kJ * omega * coupling * segment.inductance_h;
  const Complex loss(1.0, -segment.tand);
  const Complex y_ground = kJ * omega * segment.capacitance_f * (1 - coupling) * loss;
  const Complex y_mutual = kJ * omega * segment.capacitance_f * coupling * loss;

  const auto even = line_chain(z_self + z_mutual, y_ground, segment.length_m);
  const auto odd = line_chain(z_self - z_mutual, y_ground + 2.0 * y_mutual, segment.length_m);

  // Return from modes to lines
  Matrix4 chain{};
  const int places[4][2] = {{0, 0}, {0, 1}, {1, 0}, {1, 1}};
  for (int index = 0; index < 4; ++index) {
    const int row = places[index][0];
    const int column = places[index][1];
    const Complex same = (even[index] + odd[index]) / 2.0;
    const Complex other = (even[index] - odd[index]) / 2.0;
    chain[2 * row][2 * column] = same;
    chain[2 * row + 1][2 * column + 1] = same;
    chain[2 * row][2 * column + 1] = other;
    chain[2 * row + 1][2 * column] = other;
  }
  return chain;
}

Matrix4 shunt_chain(Complex first, Complex second) {
  Matrix4 chain = identity4();
  chain[2][0] = first;
  chain[3][1] = second;
  return chain;
}

Matrix4 whole_chain(const Channel& channel, double frequency, double pad_capacitance_f, bool strobe_pair,
                    bool both_pads) {
  const Complex pad = kJ * 2.0 * kPi * frequency * pad_capacitance_f;
  const Matrix4 pads = shunt_chain(pad, both_pads ? pad : Complex(0.0));
  Matrix4 result = pads;
  for (const auto& segment : channel.segments) result = multiply(result, segment_chain(segment, frequency, strobe_pair));
  return multiply(result, pads);
}

// Far-end voltages for each unit source, with sources and loads on every end
Matrix2 far_end(const Matrix4& chain, const Matrix2& source, const Matrix2& load_admittance) {
  const Matrix2 voltage = add(block(chain, 0, 0), multiply(block(chain, 0, 1), load_admittance));
  const Matrix2 current = add(block(chain, 1, 0), multiply(block(chain, 1, 1), load_admittance));
  return inverse(add(voltage, multiply(source, current)));
}

}  // namespace

ChannelResponse channel_response(const Channel& channel, double frequency_hz, double pad_capacitance_f,
                                 double reference_ohm, bool strobe_pair, bool both_pads) {
  const Matrix4 chain = whole_chain(channel, frequency_hz, pad_capacitance_f, strobe_pair, both_pads);
  const Matrix2 source = {{{reference_ohm, 0.0}, {0.0, reference_ohm}}};
  const Matrix2 load = {{{1.0 / reference_ohm, 0.0}, {0.0, 1.0 / reference_ohm}}};
  const Matrix2 transfer = far_end(chain, source, load);
  return {2.0 * transfer[0][0], 2.0 * transfer[1][0]};
}

ChannelResponse terminated_response(const Channel& channel, double frequency_hz, double pad_capacitance_f,
                                    double source_ohm, double neighbour_source_ohm, double load_ohm,
                                    bool strobe_pair, bool both_pads, Complex driven_load_admittance) {
  const Matrix4 chain = whole_chain(channel, frequency_hz, pad_capacitance_f, strobe_pair, both_pads);
  const Matrix2 source = {{{source_ohm, 0.0}, {0.0, neighbour_source_ohm}}};
  const Matrix2 load = {{{1.0 / load_ohm + driven_load_admittance, 0.0}, {0.0, 1.0 / load_ohm}}};
  const Matrix2 transfer = far_end(chain, source, load);

  // A strobe pair is driven in antiphase; its response is the differential one per unit of each source
  if (strobe_pair) {
    const Complex differential = transfer[0][0] - transfer[0][1] - transfer[1][0] + transfer[1][1];
    return {differential / 2.0, 0.0};
  }
  return {transfer[0][0], transfer[0][1]};
}

Complex receive_load_admittance(const ReceiveLoad& load, double frequency_hz) {
  const Complex omega = kJ * 2.0 * kPi * frequency_hz;
  return omega * load.pad_f + omega * load.input_f * slicer_input_transfer(load, frequency_hz);
}

Complex slicer_input_transfer(const ReceiveLoad& load, double frequency_hz) {
  return 1.0 / (1.0 + kJ * 2.0 * kPi * frequency_hz * load.switch_ohm * load.input_f);
}

double channel_resistance_ohm(const Channel& channel) {
  double total = 0;
  for (const auto& segment : channel.segments) total += segment.rdc_ohm * segment.length_m;
  return total;
}

void inverse_fft(std::vector<Complex>& values) {
  const size_t count = values.size();
  if (count == 0 || (count & (count - 1)) != 0) throw std::runtime_error("transform length must be a power of two");

  // Reorder by reversed bits
  for (size_t i = 1, j = 0; i < count; ++i) {
    size_t bit = count >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(values[i], values[j]);
  }

  // Combine butterflies, positive exponent for the inverse
  for (size_t length = 2; length <= count; length <<= 1) {
    const Complex root = std::polar(1.0, 2 * kPi / static_cast<double>(length));
    for (size_t start = 0; start < count; start += length) {
      Complex twiddle(1.0);
      for (size_t k = 0; k < length / 2; ++k) {
        const Complex even = values[start + k];
        const Complex odd = values[start + k + length / 2] * twiddle;
        values[start + k] = even + odd;
        values[start + k + length / 2] = even - odd;
        twiddle *= root;
      }
    }
  }
}

std::vector<double> ramp_step_response(const std::vector<Complex>& response, double frequency_step_hz,
                                       double ramp_s, size_t count) {
  // Spectrum of a unit-area box as long as the ramp, whose running sum is the ramped step
  std::vector<Complex> spectrum(count, 0.0);
  const size_t bins = std::min(response.size(), count / 2);
  for (size_t k = 0; k < bins; ++k) {
    const double frequency = k * frequency_step_hz;
    const double argument = kPi * frequency * ramp_s;
    const double sinc = argument == 0 ? 1.0 : std::sin(argument) / argument;
    spectrum[k] = response[k] * sinc * std::polar(1.0, -argument);
    if (k > 0) spectrum[count - k] = std::conj(spectrum[k]);
  }
  inverse_fft(spectrum);

  // Integrate the box response; the bins are frequency_step apart, so each sample is scaled by it
  const double time_step = 1.0 / (frequency_step_hz * static_cast<double>(count));
  std::vector<double> step(count);
  double sum = 0;
  for (size_t n = 0; n < count; ++n) {
    sum += spectrum[n].real() * frequency_step_hz * time_step;
    step[n] = sum;
  }
  return step;
}

}  // namespace newel
