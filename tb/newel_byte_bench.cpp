// Byte bench around the lane model

#include <array>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vnewel_byte.h"
#include "newel_byte_measure.h"
#include "newel_model.h"
#include "verilated.h"

namespace {

constexpr int kPins = 8;
constexpr int kSlicers = 2 * kPins;
constexpr int kTicksPerFast = 16;      // 250 ps ticks in a 250 MHz period
constexpr int kTicksPerWord = 32;
constexpr double kTickPs = 250.0;
constexpr int kHistoryBits = 1 << 13;
constexpr int kBaseDelayBits = 48;     // serializer, channel and deserializer
constexpr int kLatency = 9;            // the sequencer's read latency in word clocks
constexpr int kDwell = 4;              // clocks on each scanned code, the first and last not counted

// Flags that the sequencer counts for a code, in clocks after its code register changes
constexpr int kFirstCounted = kLatency - 1;
constexpr int kLastCounted = kLatency + kDwell - 4;

// The line takes a code 1.3 to 2.5 ns after its load and puts it on the strobe 2.3 to 2.5 ns
// later, so a downward move shortens a strobe phase 3.5 to 5 ns after the load. The upset case
// makes every bit that the slicers take from 3.5 to 6 ns after a downward load random.
constexpr int kUpsetFromTicks = 14;
constexpr int kUpsetTicks = 10;

// Register map
constexpr int kControl = 0;
constexpr int kStatus = 1;
constexpr int kVref = 2;
constexpr int kZq = 3;
constexpr int kDqsDelay = 4;
constexpr int kTrim = 6;
constexpr int kPrbsErrors = 7;
constexpr int kTimeout = 8;

// Sequencer states as STATUS reports them
constexpr int kStateIdle = 0;
constexpr int kStateZqPullup = 2;
constexpr int kStateDqsScan = 6;
constexpr int kStateVrefScan = 8;
constexpr int kStateWakeScan = 11;
constexpr int kStateFraming = 10;
constexpr int kStateWake = 13;
constexpr int kStateDqsRescan = 14;
constexpr int kFullTrainingStates = 11;
constexpr int kWakeTrainingStates = 6;

// The analog conditions of one run
struct Conditions {
  std::array<double, kPins> skew_ps{};
  double common_skew_ps = 0;
  std::array<int, kPins> rotation{};
  bool divider_spread = false;
  std::array<double, kSlicers> slicer_offset_mv{};
  double zq_offset_mv = 0;
  double zq_reference_ohm = 0;          // 0 keeps the set's resistor
  int phase_ticks = 0;
  int garble_pin = -1;
};

struct Codes {
  int pullup = 0, pulldown = 0, odt = 0, vref = 0, dqs = 0;
  std::array<int, kSlicers> trim{};
};

struct Training {
  bool done = false, valid = false, error = false, timed_out = false, zq_warning = false;
  int left_edge = -1, right_edge = -1;
  int failed_state = 0;
  int clocks = 0;
  int scan_vref = -1;      // Vref while the kept strobe scan ran
  int vref_scan_dqs = -1;  // strobe code while the Vref scan ran
  Codes codes;
};

// The analog between the RTL's 8-bit ports: serializer, driver, channel, ODT, slicers, deserializer
class Analog {
 public:
  Analog(const newel::Parameters& parameters, const Conditions& conditions, uint64_t seed)
      : conditions_(conditions), random_(seed) {
    set_parameters(parameters);
    for (auto& history : transmitted_) history.assign(kHistoryBits, 0);
    divider_edge_.fill(0);
  }

  void set_parameters(const newel::Parameters& parameters) {
    parameters_ = parameters;
    model_ = std::make_unique<newel::Model>(parameters_);
    newel::Parameters zq = parameters_;
    if (conditions_.zq_reference_ohm > 0) zq.zq_reference_ohm = conditions_.zq_reference_ohm;
    zq_model_ = std::make_unique<newel::Model>(zq);
    probability_cache_.clear();
  }

  const newel::Model& model() const { return *model_; }
  Conditions& conditions() { return conditions_; }
  const Conditions& conditions() const { return conditions_; }

  // While a code is marked, every bit sampled at it is random and every other bit is right
  void mark(int code) { marked_code_ = code; }

  // Bits that the serializers send in one fast clock, bit 0 first
  void transmit(const std::array<uint8_t, kPins>& beat) {
    for (int pin = 0; pin < kPins; ++pin)
      for (int bit = 0; bit < 8; ++bit)
        transmitted_[pin][(sent_ + bit) % kHistoryBits] = (beat[pin] >> bit) & 1;
    sent_ += 8;
  }

  // Where a slicer samples, from the DQ bit start of the bit it belongs to (not wrapped). The
  // whole bits come from the strobe path's delay, and the rest is the model's instant, which
  // also holds the strobe's duty error and the receiver's falling delay.
  double sampling_ps(int pin, bool rising, int dqs_code) const {
    const double strobe = parameters_.dqs_receiver_ps + model_->strobe_delay_ps(dqs_code, rising) +
                          (rising ? parameters_.dqs_tree_ps : parameters_.dqs_tree_complement_ps);
    const double path = parameters_.tx_dqs_minus_dq_ps + strobe;
    const double instant = model_->sampling_instant_ps(dqs_code, rising);
    const double unwrapped = instant + newel::kUnitIntervalPs * std::round((path - instant) / newel::kUnitIntervalPs);
    if (std::abs(unwrapped - path) > 0.25 * newel::kUnitIntervalPs)
      throw std::runtime_error("the model's sampling instant is more than a quarter UI from the strobe path's");
    return unwrapped - conditions_.skew_ps[pin] - conditions_.common_skew_ps;
  }

  double error_probability(int pin, bool rising, const Codes& codes) {
    const int slicer = 2 * pin + (rising ? 0 : 1);
    const long key = ((((static_cast<long>(slicer) * 128 + codes.dqs) * 64 + codes.vref) * 64 + codes.trim[slicer]) *
                          64 + codes.pullup) * 64 * 64 + codes.pulldown * 64 + codes.odt;
    const auto found = probability_cache_.find(key);
    if (found != probability_cache_.end()) return found->second;
    const double offset = conditions_.slicer_offset_mv[slicer] + model_->slicer_trim_mv(codes.trim[slicer]);

    // Keep code faults apart from the waveform fault caught below
    for (const int code : {codes.vref, codes.pullup, codes.pulldown, codes.odt})
      if (code < 0 || code > 63) throw std::runtime_error("a 6-bit code out of range");
    if (codes.dqs < 0 || codes.dqs > 127) throw std::runtime_error("the strobe code out of range");

    // A driver code whose pad waveform the model cannot place (a leg with no finger on, say) gives random bits
    double probability = 0.5;
    try {
      probability = model_->bit_error_probability(sampling_ps(pin, rising, codes.dqs), model_->vref_v(codes.vref),
                                                  offset, codes.pullup, codes.pulldown, codes.odt);
    } catch (const std::out_of_range&) {
    }
    probability_cache_[key] = probability;
    return probability;
  }

  // The 8 bits that each pin's deserializer gives at one word_clk edge
  std::array<uint8_t, kPins> receive(const Codes& codes, bool calibrate, bool driver_enable, bool framing) {
    std::array<uint8_t, kPins> beat{};
    if (received_ < 0) received_ = sent_ - kBaseDelayBits;
    const int64_t first = received_;
    received_ += 8;
    std::array<double, kSlicers> probability{};
    std::array<int64_t, kSlicers> slip{};
    if (!calibrate && driver_enable) {
      for (int slicer = 0; slicer < kSlicers; ++slicer) {
        const bool rising = (slicer % 2) == 0;
        probability[slicer] = error_probability(slicer / 2, rising, codes);
        slip[slicer] = static_cast<int64_t>(
            std::floor(sampling_ps(slicer / 2, rising, codes.dqs) / newel::kUnitIntervalPs));
      }
    }
    for (int pin = 0; pin < kPins; ++pin) {
      uint8_t word = 0;
      for (int bit = 0; bit < 8; ++bit) {
        const bool rising = (bit % 2) == 0;
        const int slicer = 2 * pin + (rising ? 0 : 1);
        int value = 0;
        if (calibrate) {
          value = model_->slicer_cal_output(conditions_.slicer_offset_mv[slicer], codes.trim[slicer],
                                            normal_(random_));
        } else if (driver_enable) {
          // A strobe late by whole bits takes later bits
          const int64_t index = first + bit - conditions_.rotation[pin] - 2 * divider_edge_[pin] + slip[slicer];
          value = transmitted_[pin][((index % kHistoryBits) + kHistoryBits) % kHistoryBits];
          if (marked_code_ >= 0) {
            if (codes.dqs == marked_code_ && uniform_(random_) < 0.5) value ^= 1;
          } else if (probability[slicer] > 1e-15 && uniform_(random_) < probability[slicer]) {
            value ^= 1;
          }
          if (framing && pin == conditions_.garble_pin && bit == 3) value ^= 1;
        }
        word |= static_cast<uint8_t>(value << bit);
      }
      beat[pin] = word;
    }
    return beat;
  }

  // The divider's reset is released on a strobe edge, one for the byte or one a pin
  void release_divider() {
    std::uniform_int_distribution<int> edge(0, 3);
    const int common = edge(random_);
    for (int pin = 0; pin < kPins; ++pin) divider_edge_[pin] = conditions_.divider_spread ? edge(random_) : common;
  }

  // Comparator decision when clocked; with swap the offset stays at the physical input
  bool compare(int select, bool swap, const Codes& codes) const {
    const double offset = swap ? -conditions_.zq_offset_mv : conditions_.zq_offset_mv;
    bool too_weak = false;
    if (select == 0) too_weak = zq_model_->zq_pullup_too_weak(codes.pullup, offset);
    else if (select == 1) too_weak = zq_model_->zq_pulldown_too_weak(codes.pulldown, codes.pullup, offset);
    else too_weak = zq_model_->zq_odt_too_weak(codes.odt, offset);
    return swap ? !too_weak : too_weak;
  }

 private:
  newel::Parameters parameters_;
  std::unique_ptr<newel::Model> model_;
  std::unique_ptr<newel::Model> zq_model_;
  Conditions conditions_;
  std::mt19937_64 random_;
  std::uniform_real_distribution<double> uniform_{0.0, 1.0};
  std::normal_distribution<double> normal_{0.0, 1.0};
  std::array<std::vector<uint8_t>, kPins> transmitted_;
  std::array<int, kPins> divider_edge_{};
  int64_t sent_ = 0;
  int64_t received_ = -1;
  int marked_code_ = -1;
  std::map<long, double> probability_cache_;
};

std::string codes_text(const Codes& codes);

// The verilated byte with its clocks, bus and analog
class Bench {
 public:
  Bench(const newel::Parameters& parameters, const Conditions& conditions, uint64_t seed)
      : context_(std::make_unique<VerilatedContext>()), analog_(parameters, conditions, seed), random_(seed ^ 0x5eed) {
    top_ = std::make_unique<Vnewel_byte>(context_.get());
    reset();
  }

  Analog& analog() { return analog_; }
  Vnewel_byte& top() { return *top_; }

  void reset() {
    top_->reset_n = 0;
    top_->register_write = 0;
    top_->zq_out = 0;
    top_->eval();
    for (int clock = 0; clock < 4; ++clock) run_clock();
    top_->reset_n = 1;
    for (int clock = 0; clock < 4; ++clock) run_clock();
  }

  Codes applied_codes() const {
    Codes codes;
    codes.pullup = top_->code_pullup;
    codes.pulldown = top_->code_pulldown;
    codes.odt = top_->code_odt;
    codes.vref = top_->code_vref;
    codes.dqs = strobe_code_;
    for (int pin = 0; pin < kPins; ++pin) {
      codes.trim[2 * pin] = static_cast<int>((top_->code_trim_rise >> (6 * pin)) & 63);
      codes.trim[2 * pin + 1] = static_cast<int>((top_->code_trim_fall >> (6 * pin)) & 63);
    }
    return codes;
  }

  // One 250 ps step of every clock
  void tick() {
    ++tick_;
    const bool clock = (tick_ % kTicksPerWord) < kTicksPerWord / 2;
    const bool fast = (tick_ % kTicksPerFast) < kTicksPerFast / 2;
    const int64_t shifted = tick_ - word_phase_ticks();
    const bool word_level = ((shifted % kTicksPerFast) + kTicksPerFast) % kTicksPerFast < kTicksPerFast / 2;
    const bool word_edge = word_level && !word_level_;
    word_level_ = word_level;
    const bool clock_edge = clock && !top_->clock;
    const bool fast_edge = fast && !top_->clock_fast;
    const bool word_clk = word_level && !divider_held_;
    if (clock == static_cast<bool>(top_->clock) && fast == static_cast<bool>(top_->clock_fast) &&
        word_clk == static_cast<bool>(top_->word_clk) && !word_edge)
      return;

    top_->clock = clock;
    top_->clock_fast = fast;
    top_->word_clk = word_clk;
    top_->eval();

    if (fast_edge) {
      std::array<uint8_t, kPins> beat{};
      for (int pin = 0; pin < kPins; ++pin) beat[pin] = static_cast<uint8_t>(top_->dq_serial >> (8 * pin));
      analog_.transmit(beat);
    }
    if (word_edge) {
      auto beat = analog_.receive(applied_codes(), top_->calibrate, top_->driver_enable, framing_);
      if (upset_start_ >= 0) upset(beat);
      if (!divider_held_) {
        uint64_t packed = 0;
        for (int pin = 0; pin < kPins; ++pin) packed |= static_cast<uint64_t>(beat[pin]) << (8 * pin);
        top_->dq_deserialized = packed;
      }
    }
    if (clock_edge) after_clock_edge();
  }

  void run_clock() {
    for (int step = 0; step < kTicksPerWord; ++step) tick();
  }

  void run_clocks(int count) {
    for (int clock = 0; clock < count; ++clock) run_clock();
  }

  void write_register(int address, uint32_t data) {
    top_->register_write = 1;
    top_->register_address = address;
    top_->register_write_data = data;
    run_clock();
    top_->register_write = 0;
  }

  uint32_t read_register(int address) {
    top_->register_address = address;
    top_->eval();
    return top_->register_read_data;
  }

  // Codes as the registers hold them at the end of a run, checked against the ports
  Codes read_codes() {
    Codes codes;
    const uint32_t zq = read_register(kZq);
    codes.pullup = zq & 63;
    codes.pulldown = (zq >> 8) & 63;
    codes.odt = (zq >> 16) & 63;
    codes.vref = read_register(kVref) & 63;
    codes.dqs = read_register(kDqsDelay) & 127;
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
      write_register(kTrim, static_cast<uint32_t>(slicer) << 8);
      codes.trim[slicer] = read_register(kTrim) & 63;
    }
    const Codes ports = applied_codes();
    if (ports.pullup != codes.pullup || ports.pulldown != codes.pulldown || ports.odt != codes.odt ||
        ports.vref != codes.vref || ports.dqs != codes.dqs || ports.trim != codes.trim)
      throw std::runtime_error("codes at the ports differ from the registers: ports " + codes_text(ports) +
                               ", registers " + codes_text(codes));
    return codes;
  }

  uint32_t timeout() { return read_register(kTimeout) & 0xfff; }

  void trace_scans(std::FILE* file) { scan_file_ = file; }

  // Upset the words around every downward move of the strobe code, as a shortened phase can
  void upset_downward_moves(bool on) { upset_downward_ = on; }
  int upsets() const { return upsets_; }

  Training train(bool full) {
    Training result;
    write_register(kControl, full ? 1u : 2u);
    const int limit = static_cast<int>(timeout()) * (kFullTrainingStates + 4) + 64;
    int clocks = 1;
    uint32_t status = 0;
    std::array<int, 16> state_clocks{};
    std::vector<ScanSample> samples;
    for (;; ++clocks) {
      status = read_register(kStatus);
      const int state = (status >> 8) & 15;
      ++state_clocks[state];
      if (state == (full ? kStateDqsRescan : kStateWakeScan)) result.scan_vref = top_->code_vref;
      if (state == kStateVrefScan) result.vref_scan_dqs = strobe_code_;
      if (scan_file_)
        samples.push_back({state, static_cast<int>(top_->code_dqs), static_cast<bool>(top_->dqs_load),
                           __builtin_popcount(top_->word_error)});
      framing_ = state == kStateFraming;
      if (clocks > 3 && state == kStateIdle) break;
      if (clocks > limit) throw std::runtime_error("training never returned to idle");
      run_clock();
    }
    framing_ = false;
    run_clocks(2);
    status = read_register(kStatus);
    result.done = status & 1;
    result.valid = (status >> 1) & 1;
    result.error = (status >> 2) & 1;
    result.timed_out = (status >> 3) & 1;
    result.failed_state = (status >> 4) & 15;
    result.zq_warning = (status >> 16) & 1;
    const uint32_t edges = read_register(kDqsDelay);
    result.left_edge = (edges >> 8) & 127;
    result.right_edge = (edges >> 16) & 127;
    result.codes = read_codes();
    if (scan_file_) write_scan(full, samples);
    // Trace each training and the clocks of each state when asked
    if (std::getenv("NEWEL_BENCH_TRACE")) {
      const uint32_t edges = read_register(kDqsDelay);
      std::fprintf(stderr, "training %s: done %d valid %d error %d time-out %d failed %d, %d clocks, dqs %d",
                   full ? "full" : "wake", result.done, result.valid, result.error, result.timed_out,
                   result.failed_state, clocks, result.codes.dqs);
      std::fprintf(stderr, " (edges %u and %u), vref %d\n", (edges >> 8) & 127, (edges >> 16) & 127,
                   result.codes.vref);
      for (int state = 1; state < 16; ++state)
        if (state_clocks[state]) std::fprintf(stderr, "  state %d: %d clocks\n", state, state_clocks[state]);
    }
    const bool counted = result.done && result.valid && !result.error;
    result.clocks = counted ? clocks
                            : static_cast<int>(timeout()) * (full ? kFullTrainingStates : kWakeTrainingStates);
    return result;
  }

  bool fifo_error() { return (read_register(kStatus) >> 12) & 1; }

  // PRBS7 on every pin; the errors counted by each pin's checker
  std::array<int, kPins> prbs(int words) {
    write_register(kControl, 4u);
    run_clocks(32);
    write_register(kControl, 4u | 16u);
    run_clocks(words);
    std::array<int, kPins> errors{};
    for (int pin = 0; pin < kPins; ++pin) {
      write_register(kPrbsErrors, static_cast<uint32_t>(pin));
      errors[pin] = static_cast<int>(read_register(kPrbsErrors) >> 16);
    }
    write_register(kControl, 0u);
    return errors;
  }

  // Changing words on every pin; every pin's word must come back, at one latency for the byte
  int word_mismatches(int words, int* latency) {
    std::vector<std::array<uint16_t, kPins>> sent;
    std::vector<std::array<uint16_t, kPins>> received;
    std::uniform_int_distribution<int> word(0, 0xffff);
    for (int index = 0; index < words + 64; ++index) {
      std::array<uint16_t, kPins> out{};
      for (int pin = 0; pin < kPins; ++pin) {
        out[pin] = static_cast<uint16_t>(word(random_));
        top_->transmit_data[pin / 2] = (top_->transmit_data[pin / 2] & ~(0xffffu << (16 * (pin % 2)))) |
                                       (static_cast<uint32_t>(out[pin]) << (16 * (pin % 2)));
      }
      sent.push_back(out);
      run_clock();
      std::array<uint16_t, kPins> in{};
      for (int pin = 0; pin < kPins; ++pin)
        in[pin] = static_cast<uint16_t>(top_->receive_data[pin / 2] >> (16 * (pin % 2)));
      received.push_back(in);
    }

    // Latency of pin 0, then every word of every pin at that latency
    newel_bench::Words sent_words, received_words;
    for (size_t index = 0; index < sent.size(); ++index) {
      sent_words.emplace_back(sent[index].begin(), sent[index].end());
      received_words.emplace_back(received[index].begin(), received[index].end());
    }
    *latency = newel_bench::word_latency(sent_words, received_words, 0, 60, 16, 59);
    if (*latency < 0) return words * kPins;
    return newel_bench::word_mismatches(sent_words, received_words, *latency, 64);
  }

  // First and last clock, after the code register changes, with a flag from a marked code held
  // for one dwell between two unmarked codes
  std::pair<int, int> flagged_clocks(int code) {
    analog_.mark(code);
    write_register(kControl, 8u | 4u);
    write_register(kDqsDelay, static_cast<uint32_t>(code - 4));
    run_clocks(20);
    write_register(kDqsDelay, static_cast<uint32_t>(code));
    int first = -1, last = -1;
    for (int clock = 1; clock <= 20; ++clock) {
      top_->register_write = clock == kDwell;
      top_->register_address = kDqsDelay;
      top_->register_write_data = static_cast<uint32_t>(code + 4);
      run_clock();
      top_->register_write = 0;
      if (top_->word_error) {
        if (first < 0) first = clock;
        last = clock;
      }
    }
    write_register(kControl, 0u);
    analog_.mark(-1);
    run_clocks(20);
    return {first, last};
  }

  // Clocks from a bus write of the strobe code to the first error flag that it causes
  int measured_latency(int failing_code, int passing_code) {
    write_register(kControl, 8u);
    write_register(kDqsDelay, static_cast<uint32_t>(passing_code));
    run_clocks(40);
    int clocks = -1;
    if (!top_->word_error) {
      write_register(kDqsDelay, static_cast<uint32_t>(failing_code));
      for (clocks = 1; clocks < 40 && !top_->word_error; ++clocks) run_clock();
    }
    write_register(kDqsDelay, static_cast<uint32_t>(passing_code));
    write_register(kControl, 0u);
    run_clocks(40);
    return clocks;
  }

 private:
  struct ScanSample {
    int state;
    int code;
    bool load;
    int flagged_pins;
  };

  // Errors of each scanned code: the pins whose checker flagged a word, over the clocks of its
  // dwell that the sequencer counts. A flag reaches the port Latency - 2 clocks after the code
  // and its load, because the sequencer's write and the code register each take a clock. The
  // full training's first scan, at the reset Vref, is written as "first".
  void write_scan(bool full, const std::vector<ScanSample>& samples) {
    const size_t delay = kLatency - 2;
    for (size_t start = 0; start < samples.size(); ++start) {
      const int state = samples[start].state;
      const char* label = nullptr;
      if (full && state == kStateDqsScan) label = "first";
      if (full && state == kStateDqsRescan) label = "full";
      if (!full && state == kStateWakeScan) label = "wake";
      if (!samples[start].load || !label) continue;
      int errors = 0;
      for (size_t index = start + 1; index < start + kDwell - 1; ++index) {
        if (index + delay >= samples.size()) throw std::runtime_error("scan trace ends inside a dwell");
        errors += samples[index + delay].flagged_pins;
      }
      std::fprintf(scan_file_, "%s %d %d\n", label, samples[start].code, errors);
    }

    // Add the sequencer's own result
    const uint32_t delay_register = read_register(kDqsDelay);
    std::fprintf(scan_file_, "%s chosen %u left %u right %u\n", full ? "full" : "wake", delay_register & 127,
                 (delay_register >> 8) & 127, (delay_register >> 16) & 127);
    std::fflush(scan_file_);
    if (std::ferror(scan_file_)) throw std::runtime_error("cannot write the scan trace");
  }

  int word_phase_ticks() const {
    // The divider runs from the delayed strobe, so word_clk follows the delay line
    const double drift = analog_.model().strobe_delay_ps(strobe_code_, true) - analog_.model().strobe_delay_ps(0, true);
    return analog_.conditions().phase_ticks + static_cast<int>(std::lround(drift / kTickPs));
  }

  // Randomise the bits of one beat that the slicers took inside the upset window. A beat holds
  // the bits of the 4 ns before its word edge, one every 2 ticks.
  void upset(std::array<uint8_t, kPins>& beat) {
    for (int bit = 0; bit < 8; ++bit) {
      const int64_t taken = tick_ - kTicksPerFast + 2 * (bit + 1);
      if (taken < upset_start_ || taken >= upset_start_ + kUpsetTicks) continue;
      for (int pin = 0; pin < kPins; ++pin) beat[pin] ^= static_cast<uint8_t>((upset_random_() & 1) << bit);
    }
    if (tick_ >= upset_start_ + kUpsetTicks) upset_start_ = -1;
  }

  void after_clock_edge() {
    // The delay line takes its code on load
    if (top_->dqs_load) {
      if (upset_downward_ && static_cast<int>(top_->code_dqs) < strobe_code_) {
        upset_start_ = tick_ + kUpsetFromTicks;
        ++upsets_;
      }
      strobe_code_ = top_->code_dqs;
    }

    // The divider stops while its reset is high and restarts on a strobe edge
    if (top_->divider_reset && !divider_held_) divider_held_ = true;
    if (!top_->divider_reset && divider_held_) {
      divider_held_ = false;
      analog_.release_divider();
    }

    // The ZQ comparator decides on its clock's rising edge
    if (top_->zq_clock && !zq_clock_seen_)
      top_->zq_out = analog_.compare(top_->zq_select, top_->zq_swap, applied_codes());
    zq_clock_seen_ = top_->zq_clock;
  }

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vnewel_byte> top_;
  Analog analog_;
  std::mt19937_64 random_;
  int64_t tick_ = 0;
  bool word_level_ = false;
  bool divider_held_ = false;
  bool zq_clock_seen_ = false;
  bool framing_ = false;
  int strobe_code_ = 0;
  std::FILE* scan_file_ = nullptr;
  bool upset_downward_ = false;
  int64_t upset_start_ = -1;
  int upsets_ = 0;
  std::mt19937_64 upset_random_{0x6b1d};
};

// Whether a dwell of 16 samples a slicer is more likely than not to pass, from the model
bool passes(Analog& analog, const Codes& codes) {
  double expected_errors = 0;
  for (int pin = 0; pin < kPins; ++pin)
    for (bool rising : {true, false}) expected_errors += 16.0 * analog.error_probability(pin, rising, codes);
  return expected_errors < std::log(2.0);
}

// The model's own answer: the earliest whole run of codes at which an error in a dwell is unlikely
newel_bench::Run expected_run(Analog& analog, Codes codes, int step) {
  std::vector<bool> pass;
  std::vector<int> code_of;
  for (int code = 0; code < 128; code += step) {
    codes.dqs = code;
    pass.push_back(passes(analog, codes));
    code_of.push_back(code);
  }
  return newel_bench::earliest_whole_run(code_of, pass, 4);
}

// The first code above the trained one that fails in the model, plus a margin
int first_failing_above(Analog& analog, Codes codes, int margin) {
  const int trained_code = codes.dqs;
  for (int code = trained_code + 1; code < 128; ++code) {
    codes.dqs = code;
    if (!passes(analog, codes)) return std::min(code + margin, 127);
  }
  return 127;
}

// The model's Vref centre at a strobe code: midway between the failing codes around the first
// passing run, with the range ends taken as failing
int expected_vref(Analog& analog, Codes codes) {
  std::vector<bool> pass;
  for (int vref = 0; vref < 64; ++vref) {
    codes.vref = vref;
    pass.push_back(passes(analog, codes));
  }
  return newel_bench::midway_centre(pass, 4);
}

// Best trim code of a slicer: the one that leaves the least offset
int best_trim(const newel::Model& model, double offset_mv) {
  std::vector<double> residual;
  for (int code = 0; code < 64; ++code) residual.push_back(offset_mv + model.slicer_trim_mv(code));
  return newel_bench::smallest_magnitude(residual);
}

// The smallest code that the comparator no longer calls too weak, without offset
int best_zq(const std::function<bool(int)>& too_weak) { return newel_bench::first_false(64, too_weak); }

Conditions default_conditions(const newel::Parameters& parameters, uint64_t seed) {
  Conditions conditions;
  std::mt19937_64 random(seed);
  std::normal_distribution<double> normal(0.0, 1.0);
  for (auto& offset : conditions.slicer_offset_mv) offset = parameters.slicer_offset_sigma_mv * normal(random);
  for (auto& skew : conditions.skew_ps) skew = 15.0 * normal(random);
  conditions.zq_offset_mv = 2.0 * parameters.zq_offset_sigma_mv;
  return conditions;
}

// Case bookkeeping: every check prints its figure, and a failed one is a listed miss
class Cases {
 public:
  void check(const std::string& name, bool pass, const std::string& detail) {
    std::printf("logic: %-34s %s  %s\n", name.c_str(), pass ? "pass" : "MISS", detail.c_str());
    std::fflush(stdout);
    if (!pass) {
      ++failures_;
      misses_.push_back(name);
    }
  }
  int failures() const { return failures_; }
  const std::vector<std::string>& misses() const { return misses_; }

 private:
  int failures_ = 0;
  std::vector<std::string> misses_;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
  char text[512];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

std::string codes_text(const Codes& codes) {
  return format("pu %d pd %d odt %d vref %d dqs %d", codes.pullup, codes.pulldown, codes.odt, codes.vref, codes.dqs);
}

bool trained(const Training& training) { return training.done && training.valid && !training.error; }

// Calibration codes against the model's own searches and trims
bool codes_match_model(Analog& analog, const Codes& codes, std::string* detail) {
  const auto& model = analog.model();
  const int pullup = best_zq([&](int code) { return model.zq_pullup_too_weak(code, 0); });
  const int pulldown = best_zq([&](int code) { return model.zq_pulldown_too_weak(code, codes.pullup, 0); });
  const int odt = best_zq([&](int code) { return model.zq_odt_too_weak(code, 0); });
  int worst_trim = 0;
  for (int slicer = 0; slicer < kSlicers; ++slicer) {
    const int best = best_trim(model, analog.conditions().slicer_offset_mv[slicer]);
    worst_trim = std::max(worst_trim, std::abs(codes.trim[slicer] - best));
  }
  *detail = format("ZQ %d/%d/%d against %d/%d/%d, worst trim %d codes off", codes.pullup, codes.pulldown, codes.odt,
                   pullup, pulldown, odt, worst_trim);
  return std::abs(codes.pullup - pullup) <= 1 && std::abs(codes.pulldown - pulldown) <= 1 &&
         std::abs(codes.odt - odt) <= 1 && worst_trim <= 1;
}

constexpr int kPrbsWords = 20000;
constexpr int kDataWords = 2000;

struct Run {
  Training full, wake;
};

// Full training, PRBS and words; the figures of the set's own corner
void case_full(const newel::Parameters& parameters, Cases& cases, Run* run) {
  Conditions conditions = default_conditions(parameters, 1);
  Bench bench(parameters, conditions, 11);
  run->full = bench.train(true);
  cases.check("full training", trained(run->full) && run->full.clocks <= 2048 && !run->full.zq_warning,
              format("%d clocks, %s, ZQ warning %d", run->full.clocks, codes_text(run->full.codes).c_str(),
                     run->full.zq_warning));
  std::string detail;
  cases.check("calibration codes", codes_match_model(bench.analog(), run->full.codes, &detail), detail);
  Codes scan = run->full.codes;
  scan.vref = run->full.scan_vref;
  const newel_bench::Run centred = scan.vref >= 0 ? expected_run(bench.analog(), scan, 1) : newel_bench::Run{};
  cases.check("strobe centre", centred.found && std::abs(run->full.codes.dqs - centred.centre) <= 1,
              format("code %d, model %d (run %d to %d at Vref %d)", run->full.codes.dqs, centred.centre,
                     centred.left, centred.right, scan.vref));
  // Vref is centred at the first scan's strobe code; the kept code's centre is printed beside it
  Codes at_scan = run->full.codes;
  at_scan.dqs = run->full.vref_scan_dqs;
  const int vref = at_scan.dqs >= 0 ? expected_vref(bench.analog(), at_scan) : -1;
  const int vref_kept = expected_vref(bench.analog(), run->full.codes);
  cases.check("Vref centre", vref >= 0 && std::abs(run->full.codes.vref - vref) <= 1,
              format("code %d, model %d at strobe code %d (%d at the kept code %d)", run->full.codes.vref, vref,
                     at_scan.dqs, vref_kept, run->full.codes.dqs));

  // The sequencer credits a count Latency clocks after its code write, which is one clock
  // before the code register changes, and skips the first clock of a dwell. The failing code is
  // taken at the trained Vref, where the eye is wider than at the scans' Vref.
  const int measured = bench.measured_latency(first_failing_above(bench.analog(), run->full.codes, 2),
                                              run->full.codes.dqs);
  cases.check("read latency", measured + 2 == kLatency,
              format("first error %d clocks after the code register, sequencer latency %d", measured, kLatency));
  const auto errors = bench.prbs(kPrbsWords);
  int total = 0;
  for (int count : errors) total += count;
  cases.check("PRBS7 after full training", total == 0,
              format("%d errors in %d words a pin", total, kPrbsWords));
  int latency = 0;
  const int mismatches = bench.word_mismatches(kDataWords, &latency);
  cases.check("words after full training", mismatches == 0,
              format("%d of %d words wrong, latency %d", mismatches, kDataWords * kPins, latency));
  run->wake = bench.train(false);
  cases.check("wake-up", trained(run->wake) && run->wake.clocks <= 256,
              format("%d clocks, dqs %d", run->wake.clocks, run->wake.codes.dqs));
  const newel::Model& model = bench.analog().model();
  cases.check("one run for both trainings",
              run->full.scan_vref == run->wake.scan_vref && std::abs(run->full.codes.dqs - run->wake.codes.dqs) <= 8,
              format("dqs %d (%d to %d) and %d (%d to %d) at Vref %d and %d, Td %.0f and %.0f ps",
                     run->full.codes.dqs, run->full.left_edge, run->full.right_edge, run->wake.codes.dqs,
                     run->wake.left_edge, run->wake.right_edge, run->full.scan_vref, run->wake.scan_vref,
                     model.td_ps(run->full.codes.dqs), model.td_ps(run->wake.codes.dqs)));
  const auto wake_errors = bench.prbs(kPrbsWords);
  total = 0;
  for (int count : wake_errors) total += count;
  cases.check("PRBS7 after wake-up", total == 0, format("%d errors", total));
}

// Train with a set and the case's changes; return the bench for more checks
struct Trained {
  std::unique_ptr<Bench> bench;
  Training full;
};

Trained train_with(const newel::Parameters& parameters, const Conditions& conditions, uint64_t seed) {
  Trained result;
  result.bench = std::make_unique<Bench>(parameters, conditions, seed);
  result.full = result.bench->train(true);
  return result;
}

int prbs_total(Bench& bench) {
  int total = 0;
  for (int count : bench.prbs(kPrbsWords / 4)) total += count;
  return total;
}

// DR8: without the resistor no calibration can succeed, and nothing hides it
void case_missing_resistor(const newel::Parameters& parameters, Cases& cases) {
  Conditions conditions = default_conditions(parameters, 2);
  conditions.zq_reference_ohm = 1e12;
  Bench bench(parameters, conditions, 12);
  const Training full = bench.train(true);
  cases.check("missing resistor: full training", full.error && !full.done && !full.valid &&
                                                     full.failed_state == kStateZqPullup,
              format("error %d done %d valid %d failed state %d", full.error, full.done, full.valid,
                     full.failed_state));
  const Codes before = bench.read_codes();
  const Training wake = bench.train(false);
  cases.check("missing resistor: wake-up", wake.error && !wake.done && !wake.valid &&
                                               wake.failed_state == kStateWake && wake.codes.dqs == before.dqs &&
                                               wake.codes.vref == before.vref,
              format("error %d done %d failed state %d", wake.error, wake.done, wake.failed_state));
  bench.reset();
  const Codes reset_codes = bench.read_codes();
  const Training after_reset = bench.train(false);
  cases.check("missing resistor: wake-up after reset",
              after_reset.error && !after_reset.done && !after_reset.valid &&
                  after_reset.codes.dqs == reset_codes.dqs && after_reset.codes.vref == 21 &&
                  after_reset.codes.pullup == 32,
              format("error %d done %d vref %d pu %d", after_reset.error, after_reset.done,
                     after_reset.codes.vref, after_reset.codes.pullup));
}

// A shorted or open ZQ reference ends the training in the pull-up state, at each corner's set
void case_zq_reference(const std::string& folder, Cases& cases) {
  for (const char* corner : {"tt", "ss", "ff"}) {
    const std::string path = folder + "/" + corner + ".txt";
    if (!std::ifstream(path)) {
      cases.check(format("ZQ reference shorted and open at %s", corner), false, "parameter set missing: " + path);
      continue;
    }
    const newel::Parameters parameters = newel::read_parameters(path);
    for (const double ohm : {1.0, 1e6}) {
      Conditions conditions = default_conditions(parameters, 15);
      conditions.zq_reference_ohm = ohm;
      Bench bench(parameters, conditions, 15);
      const Training full = bench.train(true);
      cases.check(format("ZQ reference %s at %s", ohm < 10 ? "shorted" : "open", corner),
                  full.error && !full.done && !full.valid && full.failed_state == kStateZqPullup &&
                      full.codes.pullup == 32,
                  format("error %d done %d valid %d failed state %d, pull-up code %d", full.error, full.done,
                         full.valid, full.failed_state, full.codes.pullup));
    }
  }
}

// A 480 ohm reference trains, with ZQ codes below the design range and the warning set
void case_zq_warning(const std::string& folder, Cases& cases) {
  const std::string path = folder + "/tt.txt";
  if (!std::ifstream(path)) {
    cases.check("ZQ warning, 480 ohm reference", false, "parameter set missing: " + path);
    return;
  }
  const newel::Parameters parameters = newel::read_parameters(path);
  Conditions conditions = default_conditions(parameters, 16);
  conditions.zq_reference_ohm = 480;
  Trained run = train_with(parameters, conditions, 16);
  cases.check("ZQ warning, 480 ohm reference", trained(run.full) && run.full.zq_warning,
              format("done %d valid %d error %d warning %d, ZQ %d/%d/%d", run.full.done, run.full.valid,
                     run.full.error, run.full.zq_warning, run.full.codes.pullup, run.full.codes.pulldown,
                     run.full.codes.odt));
}

// A state that outlasts its time-out ends the training, which then counts all its time-outs
void case_timeout(const newel::Parameters& parameters, Cases& cases) {
  Bench bench(parameters, default_conditions(parameters, 9), 14);
  bench.write_register(kTimeout, 50);
  const Training full = bench.train(true);
  cases.check("time-out", full.error && full.timed_out && !full.done && full.failed_state == kStateZqPullup &&
                              full.clocks == 50 * kFullTrainingStates,
              format("error %d time-out %d failed state %d, %d clocks counted", full.error, full.timed_out,
                     full.failed_state, full.clocks));
}

// DR3: the eye moved by -8, 0 and +8 codes; the trim top bit both ways
void case_latency(const newel::Parameters& parameters, Cases& cases) {
  Conditions conditions = default_conditions(parameters, 3);
  Bench probe(parameters, conditions, 13);
  const newel::Model& model = probe.analog().model();
  for (int move : {-8, 0, 8}) {
    Conditions moved = conditions;
    moved.zq_offset_mv = (move < 0 ? -2.0 : 2.0) * parameters.zq_offset_sigma_mv;
    // Later data moves the eye to later codes
    const double centre_code = 60;
    moved.common_skew_ps = (model.strobe_delay_ps(static_cast<int>(centre_code) + move, true) -
                             model.strobe_delay_ps(static_cast<int>(centre_code), true));
    if (move == 0) {
      moved.slicer_offset_mv[0] = -model.slicer_trim_mv(20) + 0.3;
      moved.slicer_offset_mv[7] = -model.slicer_trim_mv(45) - 0.3;
    }
    Trained run = train_with(parameters, moved, 20 + static_cast<uint64_t>(move + 8));
    Codes scan = run.full.codes;
    scan.vref = run.full.scan_vref;
    const newel_bench::Run expected =
        scan.vref >= 0 ? expected_run(run.bench->analog(), scan, 1) : newel_bench::Run{};
    cases.check(format("DR3 eye moved %+d codes", move),
                trained(run.full) && expected.found && std::abs(run.full.codes.dqs - expected.centre) <= 1,
                format("code %d, model %d", run.full.codes.dqs, expected.centre));
    if (move < 0) {
      std::string detail;
      cases.check("ZQ with the comparator offset negative",
                  codes_match_model(run.bench->analog(), run.full.codes, &detail), detail);
    }
    if (move == 0) {
      const int rise = run.full.codes.trim[0];
      const int fall = run.full.codes.trim[7];
      const int best_rise = best_trim(model, moved.slicer_offset_mv[0]);
      const int best_fall = best_trim(model, moved.slicer_offset_mv[7]);
      cases.check("DR3 trim top bit cleared and kept",
                  trained(run.full) && std::abs(rise - best_rise) <= 1 && std::abs(fall - best_fall) <= 1 &&
                      rise < 32 && fall >= 32,
                  format("codes %d and %d, model %d and %d", rise, fall, best_rise, best_fall));
    }
  }
}

// DR5: each pin its own rotation; words after full training and wake-up; a garbled framing word
void case_framing(const newel::Parameters& parameters, Cases& cases) {
  for (bool ascending : {true, false}) {
    Conditions conditions = default_conditions(parameters, 4);
    for (int pin = 0; pin < kPins; ++pin) conditions.rotation[pin] = ascending ? 2 * pin + 1 : 15 - 2 * pin;
    Trained run = train_with(parameters, conditions, ascending ? 31 : 32);
    int latency = 0;
    const int full_mismatches = run.full.done ? run.bench->word_mismatches(kDataWords, &latency) : -1;
    const Training wake = run.bench->train(false);
    const int wake_mismatches = wake.done ? run.bench->word_mismatches(kDataWords, &latency) : -1;
    cases.check(format("DR5 rotations %s", ascending ? "ascending" : "descending"),
                trained(run.full) && trained(wake) && full_mismatches == 0 && wake_mismatches == 0,
                format("%d and %d words wrong after full and wake-up", full_mismatches, wake_mismatches));
  }
  Conditions garbled = default_conditions(parameters, 5);
  garbled.garble_pin = 3;
  Trained run = train_with(parameters, garbled, 33);
  cases.check("DR5 garbled framing word", run.full.error && !run.full.done && run.full.failed_state == kStateFraming,
              format("error %d done %d failed state %d", run.full.error, run.full.done, run.full.failed_state));
}

// DR6: word_clk at 16 phases of the 250 MHz clock, drifting with the strobe code during centring
void case_fifo(const newel::Parameters& parameters, Cases& cases) {
  int worst = 0;
  int failed_phases = 0;
  int window_faults = 0;
  int earliest = 99, latest = -1;
  for (int phase = 0; phase < 16; ++phase) {
    Conditions conditions = default_conditions(parameters, 6);
    conditions.phase_ticks = phase;
    Trained run = train_with(parameters, conditions, 40 + static_cast<uint64_t>(phase));
    int latency = 0;
    const int mismatches = run.full.done ? run.bench->word_mismatches(kDataWords / 4, &latency) : -1;
    const bool fifo_error = run.bench->fifo_error();
    if (!trained(run.full) || mismatches != 0 || fifo_error) ++failed_phases;
    worst = std::max(worst, mismatches);

    // The counted flags must hold the code's own bits, and its neighbours' a dwell away must miss them.
    // The codes stay inside the trained run, because a strobe that crosses a bit boundary slips a bit.
    for (int code = run.full.codes.dqs - 4; code <= run.full.codes.dqs + 4; code += 4) {
      const auto [first, last] = run.bench->flagged_clocks(code);
      earliest = std::min(earliest, first);
      latest = std::max(latest, first);
      if (first < 0 || first > kFirstCounted || last < kLastCounted || first + kDwell <= kLastCounted ||
          last - kDwell >= kFirstCounted)
        ++window_faults;
    }
  }
  cases.check("DR6 count window at 16 phases", window_faults == 0 && earliest <= latest,
              format("%d of %d codes counted a neighbour's bits, first flag %d to %d clocks after the code",
                     window_faults, 16 * 3, earliest, latest));
  const newel::Model model(parameters);
  const double drift = model.strobe_delay_ps(127, true) - model.strobe_delay_ps(0, true);
  cases.check("DR6 word_clk at 16 phases", failed_phases == 0,
              format("%d phases failed, worst %d words wrong, word_clk drifts %.0f ps over the scan",
                     failed_phases, worst, drift));
}

// R1: the intrinsic strobe delay over 8 phases of one UI, full training and wake-up each
void case_strobe_phase(const newel::Parameters& parameters, Cases& cases) {
  int failed = 0;
  int worst_wake = 0;
  double shortest_td = 1e9, longest_td = 0;
  std::string failures;
  for (int phase = 0; phase < 8; ++phase) {
    // Pins without skew leave the narrowest failing gap between eyes
    Conditions conditions = default_conditions(parameters, 7);
    conditions.skew_ps.fill(0);
    conditions.common_skew_ps = phase * newel::kUnitIntervalPs / 8;
    Trained run = train_with(parameters, conditions, 50 + static_cast<uint64_t>(phase));
    const int full_errors = trained(run.full) ? prbs_total(*run.bench) : -1;
    const Training wake = run.bench->train(false);
    const int wake_errors = trained(wake) ? prbs_total(*run.bench) : -1;
    worst_wake = std::max(worst_wake, wake.clocks);
    const double td = run.bench->analog().model().td_ps(wake.codes.dqs);
    shortest_td = std::min(shortest_td, td);
    longest_td = std::max(longest_td, td);
    if (!trained(run.full) || !trained(wake) || full_errors != 0 || wake_errors != 0 || wake.clocks > 256) {
      ++failed;
      failures += format(" %d", phase);
    }
  }
  cases.check("R1 strobe delay over one UI", failed == 0,
              format("%d of 8 phases failed%s, longest wake-up %d clocks, Td %.0f to %.0f ps", failed,
                     failures.c_str(), worst_wake, shortest_td, longest_td));
}

// R3: pins skewed by up to 180 ps each way leave a narrow run, which both trainings must keep
void case_skewed_pins(const newel::Parameters& parameters, Cases& cases) {
  Conditions conditions = default_conditions(parameters, 10);
  conditions.skew_ps = {180, -180, 135, -135, 90, -90, 45, -45};
  Trained run = train_with(parameters, conditions, 80);
  const int full_errors = trained(run.full) ? prbs_total(*run.bench) : -1;
  const Training wake = run.bench->train(false);
  const int wake_errors = trained(wake) ? prbs_total(*run.bench) : -1;
  const bool same_run = wake.codes.dqs >= run.full.left_edge && wake.codes.dqs <= run.full.right_edge &&
                        run.full.codes.dqs >= wake.left_edge && run.full.codes.dqs <= wake.right_edge;
  cases.check("R3 pins skewed by up to 180 ps",
              trained(run.full) && trained(wake) && same_run && full_errors == 0 && wake_errors == 0 &&
                  wake.clocks <= 256,
              format("dqs %d (%d to %d) and %d (%d to %d), wake-up %d clocks, %d and %d PRBS errors",
                     run.full.codes.dqs, run.full.left_edge, run.full.right_edge, wake.codes.dqs, wake.left_edge,
                     wake.right_edge, wake.clocks, full_errors, wake_errors));
}

// P6: a downward move shortens the strobe phase in flight, which can upset the next words. At 16
// word_clk phases the wake-up with upset words must end exactly as the one without them.
void case_downward_upset(const newel::Parameters& parameters, Cases& cases) {
  int differ = 0;
  int failed = 0;
  int upsets = 0;
  std::string phases;
  for (int phase = 0; phase < 16; ++phase) {
    Conditions conditions = default_conditions(parameters, 9);
    conditions.phase_ticks = phase;
    std::array<Training, 2> wake;
    int errors = 0;
    for (const bool upset : {false, true}) {
      Bench bench(parameters, conditions, 90 + static_cast<uint64_t>(phase));
      const Training full = bench.train(true);
      bench.upset_downward_moves(upset);
      wake[upset] = bench.train(false);
      if (upset) {
        upsets += bench.upsets();
        bench.upset_downward_moves(false);
        errors = trained(wake[upset]) ? prbs_total(bench) : -1;
      }
      if (!trained(full)) ++failed;
    }
    if (!trained(wake[1]) || errors != 0) ++failed;
    if (wake[0].codes.dqs != wake[1].codes.dqs || wake[0].left_edge != wake[1].left_edge ||
        wake[0].right_edge != wake[1].right_edge || wake[0].clocks != wake[1].clocks) {
      ++differ;
      phases += format(" %d (dqs %d against %d)", phase, wake[1].codes.dqs, wake[0].codes.dqs);
    }
  }
  cases.check("P6 words upset after downward moves", differ == 0 && failed == 0 && upsets > 0,
              format("%d downward moves upset, %d of 16 phases moved the wake-up%s, %d trainings failed", upsets,
                     differ, phases.c_str(), failed));
}

// R2: dividers released on different strobe edges, changing words across the byte
void case_dividers(const newel::Parameters& parameters, Cases& cases) {
  Conditions conditions = default_conditions(parameters, 8);
  conditions.divider_spread = true;
  for (int pin = 0; pin < kPins; ++pin) conditions.rotation[pin] = (5 * pin) % 16;
  Trained run = train_with(parameters, conditions, 60);
  int latency = 0;
  const int full_mismatches = run.full.done ? run.bench->word_mismatches(kDataWords, &latency) : -1;
  const Training wake = run.bench->train(false);
  const int wake_mismatches = wake.done ? run.bench->word_mismatches(kDataWords, &latency) : -1;
  cases.check("R2 dividers on different edges",
              trained(run.full) && trained(wake) && full_mismatches == 0 && wake_mismatches == 0,
              format("%d and %d words wrong after full and wake-up", full_mismatches, wake_mismatches));
}

// DR2 and DR15: codes trained on one set, wake-up and PRBS on another
void case_move(const std::string& name, const std::string& trained_set, const std::string& wake_set, Cases& cases,
               uint64_t seed) {
  std::ifstream first(trained_set), second(wake_set);
  if (!first || !second) {
    cases.check(name, false, "parameter set missing: " + (!first ? trained_set : wake_set));
    return;
  }
  const newel::Parameters before = newel::read_parameters(trained_set);
  const newel::Parameters after = newel::read_parameters(wake_set);
  Conditions conditions = default_conditions(before, seed);
  Trained run = train_with(before, conditions, seed);
  run.bench->analog().set_parameters(after);
  const Training wake = run.bench->train(false);
  const int errors = trained(wake) ? prbs_total(*run.bench) : -1;
  Codes scan = wake.codes;
  scan.vref = wake.scan_vref;
  const newel_bench::Run expected =
      scan.vref >= 0 ? expected_run(run.bench->analog(), scan, 1) : newel_bench::Run{};
  const newel::Model& model = run.bench->analog().model();
  cases.check(name, trained(run.full) && trained(wake) && errors == 0 && wake.clocks <= 256,
              format("wake-up %d clocks, dqs %d to %d (%d to %d), model %d (%d to %d), Td %.0f ps, %d PRBS errors",
                     wake.clocks, run.full.codes.dqs, wake.codes.dqs, wake.left_edge, wake.right_edge,
                     expected.centre, expected.left, expected.right, model.td_ps(wake.codes.dqs), errors));
}

void print_codes(const Run& run, const newel::Model& model) {
  const Codes& codes = run.full.codes;
  std::printf("code_pullup = %d\n", codes.pullup);
  std::printf("code_pulldown = %d\n", codes.pulldown);
  std::printf("code_odt = %d\n", codes.odt);
  std::printf("code_vref = %d\n", codes.vref);
  std::printf("code_trim_rise = %d\n", codes.trim[0]);
  std::printf("code_trim_fall = %d\n", codes.trim[1]);
  std::printf("code_dqs = %d\n", run.wake.done ? run.wake.codes.dqs : codes.dqs);
  std::printf("code_dqs_full = %d\n", codes.dqs);
  std::printf("code_dqs_wakeup = %d\n", run.wake.codes.dqs);
  std::printf("td_full_ps = %ld\n", std::lround(model.td_ps(codes.dqs)));
  std::printf("td_wakeup_ps = %ld\n", std::lround(model.td_ps(run.wake.codes.dqs)));
  // Each training's run in Td from the model's table: first and last passing code, and the code chosen
  std::printf("full_run_start_ps = %ld\n", std::lround(model.td_ps(run.full.left_edge)));
  std::printf("full_run_end_ps = %ld\n", std::lround(model.td_ps(run.full.right_edge)));
  std::printf("full_run_centre_ps = %ld\n", std::lround(model.td_ps(codes.dqs)));
  std::printf("wakeup_run_start_ps = %ld\n", std::lround(model.td_ps(run.wake.left_edge)));
  std::printf("wakeup_run_end_ps = %ld\n", std::lround(model.td_ps(run.wake.right_edge)));
  std::printf("wakeup_run_centre_ps = %ld\n", std::lround(model.td_ps(run.wake.codes.dqs)));
  std::printf("full_training_clocks = %d\n", run.full.clocks);
  std::printf("wakeup_training_clocks = %d\n", run.wake.clocks);
  std::printf("trainings_in_error = %d\n", static_cast<int>(!trained(run.full)) + static_cast<int>(!trained(run.wake)));
}

}  // namespace

int main(int argc, char** argv) {
  try {
    std::string parameters_path;
    std::string sets;
    std::string scan_path;
    bool case_mode = false;
    for (int index = 1; index < argc; ++index) {
      const std::string argument = argv[index];
      if (argument == "--cases") {
        case_mode = true;
      } else if (argument == "--sets" && index + 1 < argc) {
        sets = argv[++index];
      } else if (argument == "--scan" && index + 1 < argc) {
        scan_path = argv[++index];
      } else if (argument.rfind("--", 0) == 0 || !parameters_path.empty()) {
        throw std::runtime_error("unknown argument " + argument);
      } else {
        parameters_path = argument;
      }
    }
    if (parameters_path.empty())
      throw std::runtime_error("usage: newel_byte_bench [--cases] [--sets FOLDER] [--scan FILE] MODEL_PARAMETERS");
    if (case_mode && !scan_path.empty()) throw std::runtime_error("--scan traces the training mode only");
    const newel::Parameters parameters = newel::read_parameters(parameters_path);

    Run run;
    if (!case_mode) {
      // Pin 0 stands for the lane, whose slicers carry no mismatch
      Conditions conditions = default_conditions(parameters, 1);
      conditions.skew_ps[0] = 0;
      conditions.slicer_offset_mv[0] = conditions.slicer_offset_mv[1] = 0;
      Bench bench(parameters, conditions, 11);

      // Open the scan trace
      std::unique_ptr<std::FILE, int (*)(std::FILE*)> scan(nullptr, std::fclose);
      if (!scan_path.empty()) {
        scan.reset(std::fopen(scan_path.c_str(), "w"));
        if (!scan) throw std::runtime_error("cannot open " + scan_path);
        std::fprintf(scan.get(), "parameters %s\n", parameters_path.c_str());
        bench.trace_scans(scan.get());
      }

      run.full = bench.train(true);
      run.wake = bench.train(false);
      if (scan && std::fclose(scan.release()) != 0) throw std::runtime_error("cannot write " + scan_path);
      print_codes(run, bench.analog().model());
      return 0;
    }

    Cases cases;
    std::printf("logic: cases on %s (%s, %.3g V, %.3g C)\n", parameters_path.c_str(), parameters.corner.c_str(),
                parameters.vdd_v, parameters.temp_c);
    std::fflush(stdout);
    case_full(parameters, cases, &run);
    const std::string folder = sets.empty() ? std::string("tests/cases/model") : sets;
    case_missing_resistor(parameters, cases);
    case_zq_reference(folder, cases);
    case_zq_warning(folder, cases);
    case_timeout(parameters, cases);
    case_latency(parameters, cases);
    case_framing(parameters, cases);
    case_fifo(parameters, cases);
    case_strobe_phase(parameters, cases);
    case_skewed_pins(parameters, cases);
    case_dividers(parameters, cases);
    case_downward_upset(parameters, cases);
    case_move("DR2 wake-up at tt, 1.71 V", folder + "/tt.txt", folder + "/tt_1v71.txt", cases, 70);
    case_move("DR2 wake-up at tt, 1.89 V", folder + "/tt.txt", folder + "/tt_1v89.txt", cases, 71);
    case_move("DR2 wake-up at ss, 1.89 V", folder + "/ss.txt", folder + "/ss_1v89.txt", cases, 72);
    case_move("DR2 wake-up at ff, 1.71 V", folder + "/ff.txt", folder + "/ff_1v71.txt", cases, 73);
    case_move("DR15 trained at -40 C, woken at 125 C", folder + "/tt_m40c.txt", folder + "/tt_125c.txt", cases, 74);

    print_codes(run, newel::Model(parameters));
    for (const auto& miss : cases.misses()) std::printf("logic: listed miss: %s\n", miss.c_str());
    std::printf("failures = %d\n", cases.failures());
    return 0;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "newel_byte_bench: %s\n", error.what());
    return 1;
  }
}
