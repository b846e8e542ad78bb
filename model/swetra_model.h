// Swetra receiver model
#pragma once

#include <array>
#include <cstdint>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

namespace swetra {

constexpr int kBanks = 4;
constexpr int kLevels = 3;
constexpr int kSlicers = kBanks * kLevels;
constexpr int kSymbolsPerCycle = 8;
constexpr int kCodes = 8;
constexpr int kTrimWords = 256;

// Interpolator settings: quadrant * 16 + weight, one period of four quadrants
constexpr int kWeights = 16;
constexpr int kQuadrants = 4;
constexpr int kSettings = kWeights * kQuadrants;

// Far-end level +1 into a matched load
constexpr double kLevelMv = 75.0;

// Named model parameters, as in the .ami file
class Parameters {
public:
    // Read "(swetra_rx (name value) (name value) ...)"; throws std::invalid_argument
    static Parameters parse(const std::string& tree);
    static Parameters load(const std::string& path);

    bool has(const std::string& name) const;
    double get(const std::string& name) const;
    double get(const std::string& name, double fallback) const;
    void set(const std::string& name, double value);
    std::string tree() const;
    std::vector<std::string> names() const;

private:
    std::map<std::string, double> values_;
};

// Impulse response file: "# step_s <seconds>", then one sample a line
std::vector<double> read_impulse(const std::string& path, double* step_s);

// Settings that the logic drives into the slice
struct Controls {
    bool cal = false;
    int ctle_code = 0;
    int phase = 0;  // interpolator setting, quadrant * 16 + weight
    std::array<int, kSlicers> trim{};  // index 3 * bank + level; level 0 lower, 1 centre, 2 upper
};

// The slice at the bench phase, one call a 2 GHz cycle. The lane starts at the
// interpolator setting of its first call, and each later call may move it by one step.
class Lane {
public:
    Lane(const Parameters& parameters, const std::vector<double>& channel, double step_s);
    ~Lane();
    Lane(const Lane&) = delete;
    Lane& operator=(const Lane&) = delete;

    // Eight far-end symbols in (-3, -1, 1, 3, or 0 for an idle line), one dout word out
    std::uint16_t cycle(const std::array<int, kSymbolsPerCycle>& symbols, const Controls& controls);
    int latency_cycles() const;

    // Linear slicer-input samples of the last dout word, mV, before compression, kick and noise
    const std::array<double, kSymbolsPerCycle>& samples_mv() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

// Parts shared by Lane and the AMI entry points

// Refuse a tree that holds a name the model does not read
void check_names(const Parameters& parameters);

// Controls given as parameters, for AMI use
Controls read_controls(const Parameters& parameters);

// Sampling instant of sample 0 in the transmitter time base at setting 0, ps
double first_sample_ps(const Parameters& parameters);

// Interpolator transfer, one quadrant measured and repeated. Each quadrant moves the
// instant by exactly one UI, so a setting counted past 63 or below 0 adds whole periods.
class PhaseInterpolator {
public:
    explicit PhaseInterpolator(const Parameters& parameters);

    // Move of the sampling instant from setting 0, ps
    double shift_ps(long long setting) const;

private:
    std::array<double, kWeights> delay_ps_{};
    double ui_ps_;
};

// Termination and pad load, then the CTLE at one code or the cal path, stepped once a sample
class FrontEnd {
public:
    FrontEnd(const Parameters& parameters, int ctle_code, bool cal, double step_s);

    double step(double pad);
    double dc_gain() const { return dc_gain_; }
    double slowest_time_constant_s() const { return slowest_s_; }

private:
    int order_ = 0;
    std::array<double, 9> transition_{};
    std::array<double, 3> input_{};
    std::array<double, 3> output_{};
    std::array<double, 3> state_{};
    double feedthrough_ = 0.0;
    double dc_gain_ = 0.0;
    double slowest_s_ = 0.0;
};

// CTLE output stage compression, mV in and out: the soft limiter
// v / (1 + |v / vsat|^(2 knee))^(1 / (2 knee)), as swetra.fit.compression
class Compression {
public:
    explicit Compression(const Parameters& parameters);
    double operator()(double mv) const;

private:
    double saturation_mv_;
    double knee_;
};

// Slicer threshold in mV at every trim word, built from the measured words. Each sign
// adds the currents of its bits and maps the sum to a threshold through a cubic, fitted
// so that every run of ones from bit 0 matches the sum of its bits; what is left at the
// measured words is interpolated between them. A slicer's offset scales the trim's reach
// by a gain that is quadratic in the offset through the two measured points, held at
// their value beyond them.
class TrimTransfer {
public:
    explicit TrimTransfer(const Parameters& parameters);

    double nominal_mv(int word) const;
    double gain(double offset_mv) const;
    double threshold_mv(int word, double offset_mv) const;

private:
    std::array<double, kTrimWords> nominal_mv_{};
    double low_mv_;
    double high_mv_;
    double linear_;
    double quadratic_;
};

// Twelve slicers with their trims, offsets, kick and noise
class Slicers {
public:
    struct Decision {
        bool lower, centre, upper;
        bool msb() const { return centre; }
        bool lsb() const { return lower != upper; }
        int ones() const { return int(lower) + int(centre) + int(upper); }
    };

    explicit Slicers(const Parameters& parameters);

    void set_trims(const std::array<int, kSlicers>& trim);
    Decision decide(int bank, double slicer_input_mv);
    double sampled_mv(double waveform_mv) const;
    double threshold_mv(int slicer) const;
    double next_kick_mv() const { return next_kick_mv_; }

private:
    double gaussian();

    TrimTransfer transfer_;
    std::array<double, kSlicers> offset_mv_{};
    std::array<double, kSlicers> gain_{};
    std::array<int, kSlicers> trim_{};
    double kick_mv_;
    double noise_mv_;
    double sample_gain_;
    double next_kick_mv_ = 0.0;
    std::mt19937_64 random_;
};

}  // namespace swetra
