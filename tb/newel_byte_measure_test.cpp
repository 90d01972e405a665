// Byte bench measurement test

#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>

#include "newel_byte_measure.h"

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
  std::printf("measure: %s %s\n", condition ? "pass" : "FAIL", what.c_str());
  if (!condition) ++failures;
}

template <typename Call>
void expect_throw(Call call, const std::string& what) {
  bool thrown = false;
  try {
    call();
  } catch (const std::invalid_argument&) {
    thrown = true;
  }
  expect(thrown, what);
}

std::vector<bool> pattern(const std::string& text) {
  std::vector<bool> pass;
  for (char letter : text) pass.push_back(letter == '1');
  return pass;
}

std::vector<int> codes(int count, int step) {
  std::vector<int> result;
  for (int index = 0; index < count; ++index) result.push_back(index * step);
  return result;
}

}  // namespace

int main() {
  using namespace newel_bench;

  // Earliest whole run
  auto run = earliest_whole_run(codes(11, 1), pattern("11001111101"), 4);
  expect(run.found && run.left == 4 && run.right == 8 && run.centre == 6, "run after a cut-off one");
  run = earliest_whole_run(codes(11, 2), pattern("11001111101"), 4);
  expect(run.found && run.left == 8 && run.right == 16 && run.centre == 12, "run in codes two apart");
  run = earliest_whole_run(codes(12, 1), pattern("011000111110"), 4);
  expect(run.found && run.left == 6 && run.right == 10, "short run skipped");
  run = earliest_whole_run(codes(12, 1), pattern("011111000110"), 4);
  expect(run.found && run.left == 1 && run.right == 5, "the same runs in the other order");
  run = earliest_whole_run(codes(8, 1), pattern("00111111"), 4);
  expect(!run.found, "run open at the end");
  expect_throw([] { earliest_whole_run(codes(3, 1), pattern("0101"), 1); }, "results and codes differ");

  // Midway between failing codes
  expect(midway_centre(pattern("0011110"), 2) == 3, "midway inside the range");
  expect(midway_centre(pattern("1111000"), 2) == 1, "range start counts as failing");
  expect(midway_centre(pattern("0001111"), 2) == 4, "range end counts as failing");
  expect(midway_centre(pattern("0110011110"), 3) == 6, "short run skipped");
  expect(midway_centre(pattern("0000000"), 1) == -1, "no run");
  expect_throw([] { midway_centre({}, 1); }, "no results");

  // Nearest zero and first false
  expect(smallest_magnitude({3.0, -1.0, 2.0}) == 1, "smallest magnitude, negative");
  expect(smallest_magnitude({-2.0, 4.0, 1.5}) == 2, "smallest magnitude, last");
  expect(smallest_magnitude({-1.0, 1.0}) == 0, "first of equals");
  expect_throw([] { smallest_magnitude({}); }, "no values");
  expect(first_false(64, [](int code) { return code < 27; }) == 27, "first code not too weak");
  expect(first_false(64, [](int) { return true; }) == 63, "every code too weak");

  // Word latency and mismatches
  Words sent, received;
  for (int index = 0; index < 100; ++index) {
    sent.push_back({static_cast<uint16_t>(index * 7919), static_cast<uint16_t>(index * 104729)});
    received.push_back(index >= 5 ? sent[index - 5] : std::vector<uint16_t>{0, 0});
  }
  expect(word_latency(sent, received, 0, 20, 16, 10) == 5, "latency of five words");
  expect(word_mismatches(sent, received, 5, 20) == 0, "no word wrong");
  received[50][1] ^= 4;
  received[70][0] ^= 1;
  expect(word_mismatches(sent, received, 5, 20) == 2, "two words wrong");
  expect(word_mismatches(sent, received, 4, 20) == 160, "every word wrong a word early");
  expect(word_latency(sent, received, 0, 20, 16, 3) == -1, "latency beyond the search");
  expect_throw([&] { word_latency(sent, received, 0, 90, 16, 5); }, "window past the end");
  received.pop_back();
  expect_throw([&] { word_mismatches(sent, received, 5, 20); }, "received words missing");

  std::printf("measure: %d failed\n", failures);
  return failures == 0 ? 0 : 1;
}
