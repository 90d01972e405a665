// Byte bench measurements

#ifndef NEWEL_BYTE_MEASURE_H
#define NEWEL_BYTE_MEASURE_H

#include <cmath>
#include <cstdint>
#include <functional>
#include <stdexcept>
#include <vector>

namespace newel_bench {

struct Run {
  bool found = false;
  int left = 0, right = 0, centre = 0;
};

// The earliest passing run of at least min_length codes with a failing code on both sides
inline Run earliest_whole_run(const std::vector<int>& codes, const std::vector<bool>& pass, int min_length) {
  if (codes.empty() || codes.size() != pass.size()) throw std::invalid_argument("codes and results differ in count");
  Run run;
  bool seen_fail = false;
  int first = -1;
  for (size_t index = 0; index < pass.size(); ++index) {
    if (pass[index]) {
      if (first < 0 && seen_fail) first = static_cast<int>(index);
      continue;
    }
    if (first >= 0 && codes[index - 1] - codes[first] + 1 >= min_length) {
      run.found = true;
      run.left = codes[first];
      run.right = codes[index - 1];
      run.centre = (run.left + run.right) / 2;
      return run;
    }
    first = -1;
    seen_fail = true;
  }
  return run;
}

// Midway between the failing codes around the first passing run of at least min_length codes,
// with the codes beyond both ends of the range taken as failing; -1 when there is none
inline int midway_centre(const std::vector<bool>& pass, int min_length) {
  if (pass.empty()) throw std::invalid_argument("no results");
  int start = -1;
  for (size_t code = 0; code <= pass.size(); ++code) {
    const bool passing = code < pass.size() && pass[code];
    if (passing && start < 0) start = static_cast<int>(code);
    if (!passing && start >= 0) {
      if (static_cast<int>(code) - start >= min_length) return (start + static_cast<int>(code) - 1) / 2;
      start = -1;
    }
  }
  return -1;
}

// Index of the value nearest zero, the first of equals
inline int smallest_magnitude(const std::vector<double>& values) {
  if (values.empty()) throw std::invalid_argument("no values");
  int best = 0;
  for (size_t index = 1; index < values.size(); ++index)
    if (std::abs(values[index]) < std::abs(values[best])) best = static_cast<int>(index);
  return best;
}

// First index at which the test is false, or the last index
inline int first_false(int count, const std::function<bool(int)>& test) {
  if (count <= 0) throw std::invalid_argument("no codes");
  for (int index = 0; index < count; ++index)
    if (!test(index)) return index;
  return count - 1;
}

using Words = std::vector<std::vector<uint16_t>>;

// Words of latency at which one lane's received words match those sent over a window, or -1
inline int word_latency(const Words& sent, const Words& received, size_t lane, int first, int count, int longest) {
  if (sent.size() != received.size() || first < longest || first + count > static_cast<int>(sent.size()))
    throw std::invalid_argument("window outside the words");
  for (int lag = 0; lag <= longest; ++lag) {
    bool match = true;
    for (int index = first; index < first + count && match; ++index)
      match = received.at(index).at(lane) == sent.at(index - lag).at(lane);
    if (match) return lag;
  }
  return -1;
}

// Words of every lane that differ from those sent at one latency, from first to the end
inline int word_mismatches(const Words& sent, const Words& received, int latency, int first) {
  if (sent.size() != received.size() || latency < 0 || first < latency)
    throw std::invalid_argument("window outside the words");
  int mismatches = 0;
  for (size_t index = first; index < sent.size(); ++index) {
    if (sent[index].size() != received[index].size()) throw std::invalid_argument("lanes differ in count");
    for (size_t lane = 0; lane < sent[index].size(); ++lane)
      if (received[index][lane] != sent[index - latency][lane]) ++mismatches;
  }
  return mismatches;
}

}  // namespace newel_bench

#endif
