// Swetra IBIS-AMI entry points
#include <algorithm>
#include <cmath>
#include <exception>
#include <memory>
#include <stdexcept>
#include <string>

#include "swetra_model.h"

namespace {

using swetra::Parameters;

// Samples per UI below which linear interpolation at the instants is too coarse
constexpr double kMinSamplesPerUi = 8.0;

struct Session {
    Session(const Parameters& parameters, const swetra::Controls& controls, double step_s)
        : front_end(parameters, controls.ctle_code, controls.cal, step_s),
          compression(parameters),
          slicers(parameters),
          cal(controls.cal),
          step_s(step_s),
          ui_s(1e-12 * parameters.get("ui_ps")),
          first_s(1e-12 * (swetra::first_sample_ps(parameters)
                           + swetra::PhaseInterpolator(parameters).shift_ps(controls.phase))) {
        slicers.set_trims(controls.trim);

        // Skip instants within half a UI of the start, whose clock times would be negative
        next_sample = std::max(0LL, static_cast<long long>(std::ceil((0.5 * ui_s - first_s) / ui_s)));
    }

    double instant(long long sample) const { return first_s + sample * ui_s; }

    swetra::FrontEnd front_end;
    swetra::Compression compression;
    swetra::Slicers slicers;
    bool cal;
    double step_s;
    double ui_s;
    double first_s;
    long long samples = 0;
    long long next_sample = 0;
    double previous_mv = 0.0;
    double output_kick_mv = 0.0;
    long long decisions = 0;
    std::string parameters_out;
    std::string message;
};

// Message of the last failed call, which has no session to hold it
thread_local std::string failure_message;

char* fail(char** msg, const std::string& text) {
    failure_message = "swetra_rx: " + text;
    if (msg != nullptr)
        *msg = const_cast<char*>(failure_message.c_str());
    return nullptr;
}

void check_init(const double* impulse, long row_size, double sample_interval, double bit_time,
                const char* parameters_in, const Parameters& parameters) {
    if (impulse == nullptr || parameters_in == nullptr)
        throw std::invalid_argument("AMI_Init was given a null pointer");
    if (row_size < 1)
        throw std::invalid_argument("row_size must be at least 1");
    if (!(sample_interval > 0) || !std::isfinite(sample_interval))
        throw std::invalid_argument("sample_interval must be positive");
    double ui_s = 1e-12 * parameters.get("ui_ps");
    if (!(std::abs(bit_time - ui_s) <= 1e-3 * ui_s))
        throw std::invalid_argument("bit_time " + std::to_string(bit_time)
                                    + " s disagrees with ui_ps");
    if (sample_interval > ui_s / kMinSamplesPerUi)
        throw std::invalid_argument("sample_interval must be at most UI/8");
    for (long index = 0; index < row_size; ++index)
        if (!std::isfinite(impulse[index]))
            throw std::invalid_argument("impulse response holds a non-finite sample");
}

}  // namespace

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
              void** AMI_memory_handle, char** msg) {
    (void)aggressors;
    if (AMI_memory_handle != nullptr)
        *AMI_memory_handle = nullptr;
    try {
        if (AMI_memory_handle == nullptr || AMI_parameters_out == nullptr)
            throw std::invalid_argument("AMI_Init was given a null pointer");
        Parameters parameters = Parameters::parse(AMI_parameters_in ? AMI_parameters_in : "");
        swetra::check_names(parameters);
        check_init(impulse_matrix, row_size, sample_interval, bit_time, AMI_parameters_in,
                   parameters);
        swetra::Controls controls = swetra::read_controls(parameters);

        // Check the figures of every code, so that a bad parameter file fails at any setting
        for (int code = 0; code <= swetra::kCodes; ++code)
            swetra::FrontEnd(parameters, std::min(code, swetra::kCodes - 1), code == swetra::kCodes,
                             sample_interval);

        auto session = std::make_unique<Session>(parameters, controls, sample_interval);

        // Apply the linear path only, because compression acts on waveforms in AMI_GetWave
        swetra::FrontEnd filter(parameters, controls.ctle_code, controls.cal, sample_interval);
        for (long index = 0; index < row_size; ++index)
            impulse_matrix[index] = filter.step(impulse_matrix[index]);

        session->parameters_out = "(swetra_rx)";
        session->message = "swetra_rx: " + std::string(controls.cal ? "cal" : "CTLE code ")
                           + (controls.cal ? "" : std::to_string(controls.ctle_code))
                           + ", DC gain " + std::to_string(filter.dc_gain())
                           + ", interpolator setting " + std::to_string(controls.phase)
                           + ", first sampling instant "
                           + std::to_string(1e12 * session->first_s) + " ps";
        *AMI_parameters_out = const_cast<char*>(session->parameters_out.c_str());
        if (msg != nullptr)
            *msg = const_cast<char*>(session->message.c_str());
        *AMI_memory_handle = session.release();
        return 1;
    } catch (const std::exception& error) {
        fail(msg, error.what());
    } catch (...) {
        fail(msg, "unknown failure in AMI_Init");
    }
    return 0;
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                 void* AMI_memory) {
    if (wave == nullptr || AMI_memory == nullptr || wave_size < 0)
        return 0;
    Session& session = *static_cast<Session*>(AMI_memory);
    try {
        long clocks = 0;
        for (long index = 0; index < wave_size; ++index) {
            double now = session.samples * session.step_s;
            double linear_mv = 1e3 * session.front_end.step(wave[index]);
            double mv = session.cal ? linear_mv : session.compression(linear_mv);

            // decide every instant since the previous sample
            while (session.instant(session.next_sample) <= now) {
                double when = session.instant(session.next_sample);
                double fraction = session.samples == 0
                                      ? 1.0
                                      : (when - (now - session.step_s)) / session.step_s;
                double sampled = session.previous_mv + fraction * (mv - session.previous_mv);
                int bank = static_cast<int>(session.next_sample % swetra::kBanks);
                session.slicers.decide(bank, session.cal ? sampled
                                                         : session.slicers.sampled_mv(sampled));
                session.output_kick_mv = session.slicers.next_kick_mv();

                // IBIS clock times lead the sampling instant by half a UI
                if (clock_times != nullptr)
                    clock_times[clocks++] = when - 0.5 * session.ui_s;
                ++session.next_sample;
                ++session.decisions;
            }

            wave[index] = 1e-3 * (mv + session.output_kick_mv);
            session.previous_mv = mv;
            ++session.samples;
        }
        if (clock_times != nullptr)
            clock_times[clocks] = -1.0;

        session.parameters_out = "(swetra_rx (decisions " + std::to_string(session.decisions) + "))";
        if (AMI_parameters_out != nullptr)
            *AMI_parameters_out = const_cast<char*>(session.parameters_out.c_str());
        return 1;
    } catch (const std::exception& error) {
        session.parameters_out = std::string("(swetra_rx (error \"") + error.what() + "\"))";
    } catch (...) {
        session.parameters_out = "(swetra_rx (error \"unknown failure in AMI_GetWave\"))";
    }
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char*>(session.parameters_out.c_str());
    return 0;
}

long AMI_Close(void* AMI_memory) {
    delete static_cast<Session*>(AMI_memory);
    return 1;
}

}  // extern "C"
