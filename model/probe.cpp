// Single equations of the model, for its tests

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

#include "channel.h"
#include "newel_model.h"

namespace {

double number(const char* text) {
  char* end = nullptr;
  const double value = std::strtod(text, &end);
  if (*text == '\0' || *end != '\0') throw std::runtime_error(std::string("\"") + text + "\" is not a number");
  return value;
}

int whole(const char* text) { return static_cast<int>(number(text)); }

const char* kUsage =
    "usage: newel_model_probe transfer FREQUENCY_HZ TD_S\n"
    "       newel_model_probe s21 DECK PAD_F REFERENCE_OHM dq|dqs FREQUENCY_HZ...\n"
    "       newel_model_probe pulse DECK PAD_F REFERENCE_OHM RAMP_PS WIDTH_PS START_PS T_PS...\n"
    "       newel_model_probe read PARAMETERS DECK\n"
    "       newel_model_probe strobe PARAMETERS DECK CODE FREQUENCY_HZ\n"
    "       newel_model_probe eye|pad-eye PARAMETERS DECK PULLUP PULLDOWN ODT THRESHOLD_V\n"
    "       newel_model_probe error PARAMETERS DECK PULLUP PULLDOWN ODT T_PS VREF_V OFFSET_MV\n"
    "       newel_model_probe zq PARAMETERS DECK OFFSET_MV\n"
    "       newel_model_probe cal PARAMETERS DECK OFFSET_MV TRIM NOISE_DRAW\n"
    "       newel_model_probe waveform|slicer-waveform PARAMETERS DECK PULLUP PULLDOWN ODT\n"
    "       newel_model_probe margin PARAMETERS DECK PULLUP PULLDOWN ODT VREF DQS SJ_PS SJ_HZ RJ_PS";

}  // namespace

int main(int argc, char** argv) {
  try {
    if (argc < 2) throw std::runtime_error(kUsage);
    const std::string what = argv[1];
    std::vector<const char*> words(argv + 2, argv + argc);
    auto need = [&](size_t count) {
      if (words.size() < count) throw std::runtime_error(kUsage);
    };

    // Closed form and channel need no parameter file
    if (what == "transfer") {
      need(2);
      std::printf("jitter_transfer = %.9f\n", newel::Model::jitter_transfer(number(words[0]), number(words[1])));
      return 0;
    }
    if (what == "s21") {
      need(5);
      const auto channel = newel::read_channel(words[0]);
      const std::string pair = words[3];
      if (pair != "dq" && pair != "dqs") throw std::runtime_error("no pair " + pair);
      for (size_t i = 4; i < words.size(); ++i) {
        const double frequency = number(words[i]);
        const auto response = newel::channel_response(channel, frequency, number(words[1]), number(words[2]),
                                                      pair == "dqs", false);
        std::printf("%.6e %.12e %.12e %.12e %.12e\n", frequency, response.through.real(), response.through.imag(),
                    response.crosstalk.real(), response.crosstalk.imag());
      }
      return 0;
    }

    if (what == "pulse") {
      need(7);
      const auto channel = newel::read_channel(words[0]);
      const double pad = number(words[1]), reference = number(words[2]);
      const double ramp = number(words[3]), width = number(words[4]), start = number(words[5]);

      // Same sweep as the model's own, then a pulse as the difference of two ramped steps
      const double time_step_ps = 0.5;
      const size_t length = 1 << 17;
      const double frequency_step = 1.0 / (length * time_step_ps * 1e-12);
      std::vector<std::complex<double>> response(static_cast<size_t>(100e9 / frequency_step) + 1);
      for (size_t k = 0; k < response.size(); ++k) {
        const double frequency = k == 0 ? 1e3 : k * frequency_step;
        response[k] = 2.0 * newel::terminated_response(channel, frequency, pad, reference, reference, reference,
                                                       false, false).through;
      }
      const auto step = newel::ramp_step_response(response, frequency_step, ramp * 1e-12, length);
      auto at = [&](double t) {
        if (t <= 0) return 0.0;
        const size_t index = static_cast<size_t>(t / time_step_ps);
        const double fraction = t / time_step_ps - static_cast<double>(index);
        return step[index] + fraction * (step[index + 1] - step[index]);
      };
      for (size_t i = 6; i < words.size(); ++i) {
        const double t = number(words[i]);
        std::printf("%.3f %.12e\n", t, at(t - start) - at(t - start - width));
      }
      return 0;
    }

    need(2);
    const newel::Parameters parameters = newel::read_parameters(words[0], words[1]);
    const newel::Model model(parameters);
    if (what == "read") {
      std::printf("corner = %s\n", parameters.corner.c_str());
      std::printf("pullup_ohm_32 = %.6f\n", model.pullup_ohm(32));
      std::printf("td_ps_0 = %.6f\n", model.td_ps(0));
    } else if (what == "strobe") {
      need(4);
      const int code = whole(words[2]);
      std::printf("td_ps = %.6f\n", model.td_ps(code));
      std::printf("jitter_transfer = %.9f\n", model.strobe_jitter_transfer(code, number(words[3])));
      std::printf("sampling_rise_ps = %.6f\n", model.sampling_instant_ps(code, true));
      std::printf("sampling_fall_ps = %.6f\n", model.sampling_instant_ps(code, false));
      std::printf("rise_less_fall_ps = %.6f\n", model.strobe_rise_less_fall_ps(code));
    } else if (what == "eye" || what == "pad-eye") {
      need(6);
      const int pullup = whole(words[2]), pulldown = whole(words[3]), odt = whole(words[4]);
      const auto eye = what == "eye" ? model.eye(pullup, pulldown, odt, number(words[5]))
                                     : model.pad_eye(pullup, pulldown, odt, number(words[5]));
      std::printf("height_mv = %.6f\nwidth_ps = %.6f\nleft_ps = %.6f\nright_ps = %.6f\ncentre_ps = %.6f\n",
                  eye.height_mv, eye.width_ps, eye.left_ps, eye.right_ps, eye.centre_ps);
      std::printf("high_v = %.6f\nlow_v = %.6f\n", model.high_level_v(pullup, odt), model.low_level_v(pulldown, odt));
    } else if (what == "error") {
      need(8);
      std::printf("probability = %.9e\n",
                  model.bit_error_probability(number(words[5]), number(words[6]), number(words[7]), whole(words[2]),
                                              whole(words[3]), whole(words[4])));
    } else if (what == "zq") {
      need(3);
      const double offset = number(words[2]);
      int pullup = 0, pulldown = 0, odt = 0;
      while (pullup < 63 && model.zq_pullup_too_weak(pullup, offset)) ++pullup;
      while (pulldown < 63 && model.zq_pulldown_too_weak(pulldown, pullup, offset)) ++pulldown;
      while (odt < 63 && model.zq_odt_too_weak(odt, offset)) ++odt;
      std::printf("pullup = %d\npulldown = %d\nodt = %d\n", pullup, pulldown, odt);
    } else if (what == "cal") {
      need(5);
      std::printf("output = %d\n", model.slicer_cal_output(number(words[2]), whole(words[3]), number(words[4])) ? 1 : 0);
    } else if (what == "waveform" || what == "slicer-waveform") {
      need(5);
      const int pullup = whole(words[2]), pulldown = whole(words[3]), odt = whole(words[4]);
      double step = 0;
      const auto wave = what == "waveform" ? model.pad_waveform(pullup, pulldown, odt, &step)
                                           : model.slicer_waveform(pullup, pulldown, odt, &step);
      std::printf("bit_start_ps = %.6f\nstep_ps = %.6f\n", model.bit_start_ps(pullup, pulldown, odt), step);
      std::printf("first_eye_bit = %d\nlast_eye_bit = %d\n", newel::Model::first_eye_bit(),
                  newel::Model::last_eye_bit());
      for (double value : wave) std::printf("%.9f\n", value);
    } else if (what == "margin") {
      need(10);
      newel::Model::Jitter jitter;
      jitter.sj_amplitude_ps = number(words[7]);
      jitter.sj_frequency_hz = number(words[8]);
      jitter.rj_rms_ps = number(words[9]);
      const auto margin = model.margin(whole(words[2]), whole(words[3]), whole(words[4]), whole(words[5]),
                                       whole(words[6]), jitter);
      std::printf("margin_ui = %.6f\nwindow_ps = %.6f\njitter_transfer = %.6f\n", margin.margin_ui, margin.window_ps,
                  margin.jitter_transfer);
      std::printf("rising_left_ps = %.3f\nrising_right_ps = %.3f\n", margin.rising_left_ps, margin.rising_right_ps);
      std::printf("falling_left_ps = %.3f\nfalling_right_ps = %.3f\n", margin.falling_left_ps, margin.falling_right_ps);
    } else {
      throw std::runtime_error(kUsage);
    }
    return 0;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "newel_model_probe: %s\n", error.what());
    return 2;
  }
}
