// Model parameter and channel deck readers

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "newel_model.h"

#ifndef NEWEL_CHANNEL_DECK
#define NEWEL_CHANNEL_DECK "benches/channel.spice"
#endif

namespace newel {

namespace {

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::runtime_error fault(const std::string& path, int line, const std::string& message) {
  std::ostringstream text;
  text << path;
  if (line > 0) text << ":" << line;
  text << ": " << message;
  return std::runtime_error(text.str());
}

// Accept a whole word only, so "34ohm" or "1.2.3" is an error and never a prefix
bool parse_number(const std::string& word, double* value) {
  if (word.empty()) return false;
  char* end = nullptr;
  errno = 0;
  const double number = std::strtod(word.c_str(), &end);
  if (errno != 0 || end != word.c_str() + word.size() || !std::isfinite(number)) return false;
  *value = number;
  return true;
}

std::string lower(std::string text) {
  for (auto& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
  return text;
}

// A number with an optional SPICE scale suffix and nothing after it (no units)
bool parse_spice_number(const std::string& word, double* value) {
  static const std::map<std::string, double> scales = {{"", 1.0},   {"t", 1e12}, {"g", 1e9},  {"meg", 1e6},
                                                       {"k", 1e3},  {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9},
                                                       {"p", 1e-12}, {"f", 1e-15}};
  if (word.empty() || !(std::isdigit(static_cast<unsigned char>(word[0])) || word[0] == '.' || word[0] == '+' ||
                        word[0] == '-') ||
      word.find_first_of("xX") != std::string::npos) {
    return false;
  }
  char* end = nullptr;
  errno = 0;
  const double number = std::strtod(word.c_str(), &end);
  if (errno != 0 || end == word.c_str() || !std::isfinite(number)) return false;
  const auto scale = scales.find(lower(end));
  if (scale == scales.end()) return false;
  *value = number * scale->second;
  return true;
}

struct Field {
  int count;
  std::vector<double>* values;
  double* value;
  int* integer;
};

}  // namespace

Parameters read_parameters(const std::string& path) { return read_parameters(path, default_channel_deck()); }

Parameters read_parameters(const std::string& path, const std::string& channel_deck) {
  Parameters parameters;
  std::map<std::string, Field> fields = {
      {"vdd_v", {1, nullptr, &parameters.vdd_v, nullptr}},
      {"temp_c", {1, nullptr, &parameters.temp_c, nullptr}},
      {"pullup_leg_ohm", {64, &parameters.pullup_leg_ohm, nullptr, nullptr}},
      {"pulldown_leg_ohm", {64, &parameters.pulldown_leg_ohm, nullptr, nullptr}},
      {"odt_leg_ohm", {64, &parameters.odt_leg_ohm, nullptr, nullptr}},
      {"driver_legs", {1, nullptr, nullptr, &parameters.driver_legs}},
      {"odt_legs", {1, nullptr, nullptr, &parameters.odt_legs}},
      {"zq_reference_ohm", {1, nullptr, &parameters.zq_reference_ohm, nullptr}},
      {"zq_offset_sigma_mv", {1, nullptr, &parameters.zq_offset_sigma_mv, nullptr}},
      {"driver_rise_ps", {1, nullptr, &parameters.driver_rise_ps, nullptr}},
      {"driver_fall_ps", {1, nullptr, &parameters.driver_fall_ps, nullptr}},
      {"pad_capacitance_ff", {1, nullptr, &parameters.pad_capacitance_ff, nullptr}},
      {"vref_v", {64, &parameters.vref_v, nullptr, nullptr}},
      {"slicer_trim_mv", {64, &parameters.slicer_trim_mv, nullptr, nullptr}},
      {"slicer_offset_sigma_mv", {1, nullptr, &parameters.slicer_offset_sigma_mv, nullptr}},
      {"slicer_aperture_ps", {1, nullptr, &parameters.slicer_aperture_ps, nullptr}},
      {"slicer_noise_mv", {1, nullptr, &parameters.slicer_noise_mv, nullptr}},
      {"slicer_decision_ps", {1, nullptr, &parameters.slicer_decision_ps, nullptr}},
      {"input_switch_ohm", {1, nullptr, &parameters.input_switch_ohm, nullptr}},
      {"input_switch_pad_ff", {1, nullptr, &parameters.input_switch_pad_ff, nullptr}},
      {"input_switch_vref_ohm", {1, nullptr, &parameters.input_switch_vref_ohm, nullptr}},
      {"slicer_input_ff", {1, nullptr, &parameters.slicer_input_ff, nullptr}},
      {"dqs_delay_rise_ps", {128, &parameters.dqs_delay_rise_ps, nullptr, nullptr}},
      {"dqs_delay_fall_ps", {128, &parameters.dqs_delay_fall_ps, nullptr, nullptr}},
      {"dqs_receiver_ps", {1, nullptr, &parameters.dqs_receiver_ps, nullptr}},
      {"dqs_receiver_fall_ps", {1, nullptr, &parameters.dqs_receiver_fall_ps, nullptr}},
      {"dqs_tree_ps", {1, nullptr, &parameters.dqs_tree_ps, nullptr}},
      {"dqs_tree_complement_ps", {1, nullptr, &parameters.dqs_tree_complement_ps, nullptr}},
      {"tx_dqs_minus_dq_ps", {1, nullptr, &parameters.tx_dqs_minus_dq_ps, nullptr}},
      {"tx_dqs_high_minus_low_ps", {1, nullptr, &parameters.tx_dqs_high_minus_low_ps, nullptr}},
  };

  std::ifstream file(path);
  if (!file) throw fault(path, 0, "cannot open the parameter file");

  std::set<std::string> seen;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    const std::string text = trim(line);
    if (text.empty() || text[0] == '#') continue;

    // Split name = values
    const auto equals = text.find('=');
    if (equals == std::string::npos) throw fault(path, number, "no '=' in \"" + text + "\"");
    const std::string name = trim(text.substr(0, equals));
    std::istringstream rest(text.substr(equals + 1));
    std::vector<std::string> words;
    for (std::string word; rest >> word;) words.push_back(word);
    if (seen.count(name)) throw fault(path, number, name + " is given twice");
    seen.insert(name);

    if (name == "corner") {
      if (words.size() != 1) throw fault(path, number, "corner needs one word");
      parameters.corner = words[0];
      continue;
    }
    const auto field = fields.find(name);
    if (field == fields.end()) throw fault(path, number, "unknown name " + name);
    if (static_cast<int>(words.size()) != field->second.count) {
      throw fault(path, number, name + " has " + std::to_string(words.size()) + " values, not " +
                                    std::to_string(field->second.count));
    }

    // Convert every word
    std::vector<double> values;
    for (const auto& word : words) {
      double value;
      if (!parse_number(word, &value)) throw fault(path, number, name + ": \"" + word + "\" is not a number");
      values.push_back(value);
    }
    if (field->second.values) {
      *field->second.values = values;
    } else if (field->second.value) {
      *field->second.value = values[0];
    } else {
      if (values[0] != std::floor(values[0])) throw fault(path, number, name + " must be a whole number");
      *field->second.integer = static_cast<int>(values[0]);
    }
  }

  // Check that nothing is missing
  std::string missing;
  if (!seen.count("corner")) missing += " corner";
  for (const auto& field : fields) {
    if (!seen.count(field.first)) missing += " " + field.first;
  }
  if (!missing.empty()) throw fault(path, 0, "missing" + missing);

  // Check the values a model cannot run on
  auto positive = [&](const std::string& name, double value) {
    if (!(value > 0)) throw fault(path, 0, name + " must be positive");
  };
  positive("vdd_v", parameters.vdd_v);
  positive("driver_legs", parameters.driver_legs);
  positive("odt_legs", parameters.odt_legs);
  positive("zq_reference_ohm", parameters.zq_reference_ohm);
  positive("driver_rise_ps", parameters.driver_rise_ps);
  positive("driver_fall_ps", parameters.driver_fall_ps);
  for (const char* name : {"pullup_leg_ohm", "pulldown_leg_ohm", "odt_leg_ohm"}) {
    for (double value : *fields.at(name).values) positive(name, value);
  }
  for (const char* name : {"slicer_offset_sigma_mv", "slicer_aperture_ps", "slicer_noise_mv",
                           "zq_offset_sigma_mv", "input_switch_ohm", "pad_capacitance_ff",
                           "input_switch_pad_ff", "input_switch_vref_ohm", "slicer_input_ff"}) {
    if (*fields.at(name).value < 0) throw fault(path, 0, std::string(name) + " must not be negative");
  }

  parameters.channel = read_channel(channel_deck);
  return parameters;
}

std::string default_channel_deck() {
  const char* environment = std::getenv("NEWEL_CHANNEL_DECK");
  if (environment && *environment) return environment;
  return NEWEL_CHANNEL_DECK;
}

Channel read_channel(const std::string& deck_path) {
  std::ifstream file(deck_path);
  if (!file) throw fault(deck_path, 0, "cannot open the channel deck");

  // Take every .param whose value is one plain word; expressions in braces are the deck's own
  std::map<std::string, double> values;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    const std::string text = lower(trim(line));
    if (text.rfind(".param", 0) != 0 || text.size() < 7 || (text[6] != ' ' && text[6] != '\t')) continue;
    const auto equals = text.find('=');
    if (equals == std::string::npos) continue;
    const std::string name = trim(text.substr(6, equals - 6));
    const std::string value = trim(text.substr(equals + 1));
    if (name.empty() || value.empty() || value[0] == '{' || value.find_first_of(" \t") != std::string::npos) continue;
    double parsed;
    if (!parse_spice_number(value, &parsed)) throw fault(deck_path, number, "not a number: " + value);
    values[name] = parsed;
  }

  // Collect the three segments, controller end first
  Channel channel;
  for (const char* segment_name : {"controller_package", "board", "dram_package"}) {
    auto get = [&](const std::string& quantity) {
      const auto found = values.find(std::string(segment_name) + "_" + quantity);
      if (found == values.end()) throw fault(deck_path, 0, std::string("no value for ") + segment_name + "_" + quantity);
      return found->second;
    };
    Segment segment;
    segment.name = segment_name;
    segment.length_m = get("length");
    segment.inductance_h = get("inductance");
    segment.capacitance_f = get("capacitance");
    segment.rdc_ohm = get("rdc");
    segment.rs_ohm = get("rs");
    segment.tand = get("tand");
    segment.coupling_dq = get("coupling_dq");
    segment.coupling_dqs = get("coupling_dqs");
    if (!(segment.length_m > 0 && segment.inductance_h > 0 && segment.capacitance_f > 0)) {
      throw fault(deck_path, 0, segment.name + " needs a positive length, inductance and capacitance");
    }
    channel.segments.push_back(segment);
  }
  return channel;
}

}  // namespace newel
