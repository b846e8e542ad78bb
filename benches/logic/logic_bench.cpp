// Logic testbench around the model

#include <algorithm>
#include <array>
#include <climits>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vrx_logic.h"
#include "verilated.h"

#include "swetra_model.h"

namespace {

// Register map of rx_regs
constexpr int kCommand = 0x00;
constexpr int kStatus = 0x01;
constexpr int kRangeFlags = 0x02;
constexpr int kEndFlags = 0x03;
constexpr int kErrors = 0x04;
constexpr int kMsbErrors = 0x05;
constexpr int kCtleCode = 0x06;
constexpr int kOuter = 0x07;
constexpr int kTrimFirst = 0x08;
constexpr int kPhase = 0x14;
constexpr int kEye = 0x15;
constexpr int kEyeRunsLow = 0x16;
constexpr int kEyeRunsHigh = 0x17;

constexpr int kTrain = 1 << 0;
constexpr int kWake = 1 << 1;
constexpr int kClear = 1 << 3;

constexpr std::uint32_t kDoneBit = 1u << 3;
constexpr std::uint32_t kTimeoutBit = 1u << 5;
constexpr std::uint32_t kClockLostBit = 1u << 6;
constexpr std::uint32_t kBusyBit = 1u << 7;
constexpr std::uint32_t kStaleBit = 1u << 12;
constexpr std::uint32_t kEyeTimeoutBit = 1u << 3;
constexpr std::uint32_t kEyeSearchBit = 1u << 4;

// Steps of rx_train as it drives step
constexpr int kIdleStep = 0;
constexpr int kCalStep = 1;
constexpr int kDoneStep = 5;
constexpr int kFailedStep = 6;
constexpr int kEyeStep = 7;

// Time-outs of rx_train, summed over its five steps
constexpr long kCalTimeout = 8192;
constexpr long kEyeTimeout = 18000;
constexpr long kTrainingTimeout = kCalTimeout + kEyeTimeout + 2048 + 8192 + 8192;
constexpr long kWakeTimeout = 2048 + 8192;
constexpr long kMarginWords = 4096;
constexpr long kFailedWords = 1024;
constexpr long kIdleWords = 2000;
constexpr long kCleanWords = 1024;
constexpr int kDefaultOuter = 36;

// Budgets of cold training and of its eye search
constexpr long kTrainingBudget = 15000;
constexpr long kEyeBudget = 10000;

// Interpolator walk of rx_phase, and the narrowest eye that the search accepts
constexpr int kSettings = swetra::kSettings;
constexpr int kWeights = swetra::kWeights;
constexpr long kPhaseSettleCycles = 4 * 8;
constexpr int kNarrowestEye = 4;

// Depth of the eye search's probe after reset, in trim words, its field in EYE,
// and the deepest probe of the ranking
constexpr int kProbeWords = 8;
constexpr int kProbeShift = 5;
constexpr int kDeepestDepth = 31;

// Independent scan of the model: cycles to settle and to count at each setting
constexpr int kScanSettleCycles = 16;
constexpr int kScanCycles = 192;

// Words that rx_train lets a new code settle before it counts votes, less
// the deserialiser and checker pipeline
constexpr int kSettleCycles = 4 * (16 - 4);

// Half periods in ps. clk_ref is about 105.6 MHz, in no simple ratio to clk2g.
constexpr std::int64_t kClk2gHalf = 250;
constexpr std::int64_t kClkRefHalf = 4737;

// clk_ref cycles after which rx_regs answers a read from its clk_ref copy, and
// the longest that the bench waits for any answer
constexpr long kStaleCycles = 63;
constexpr long kReadCycles = 256;

const char* const kLevels[3] = {"lo", "mid", "hi"};

// Bytes of each register, least significant first
int register_bytes(int address) {
    switch (address) {
    case kStatus:
    case kRangeFlags:
    case kEndFlags:
        return 2;
    case kErrors:
    case kMsbErrors:
    case kEyeRunsLow:
    case kEyeRunsHigh:
        return 4;
    default:
        return 1;
    }
}

std::string slicer_name(int slicer) {
    return "b" + std::to_string(slicer / 3) + kLevels[slicer % 3];
}

int signed_position(int word) { return word >= 128 ? word - 128 : -(word % 128) - 1; }

void figure(const std::string& name, long value) { std::printf("%s = %ld\n", name.c_str(), value); }

struct Options {
    std::string params;
    std::string channel;
    std::string mode;
    std::string trace;
    bool fixed_phase = false;
};

class Bench {
public:
    Bench(const swetra::Parameters& parameters, const std::vector<double>& channel, double step_s)
        : context_(new VerilatedContext), top_(new Vrx_logic{context_.get(), "rx_logic"}),
          lane_(parameters, channel, step_s) {
        if (lane_.latency_cycles() > kSettleCycles)
            throw std::runtime_error("model latency of " + std::to_string(lane_.latency_cycles()) +
                                     " cycles is longer than the calibration settles");
        top_->clk2g = 0;
        top_->clk_ref = 0;
        top_->rst_n = 0;
        top_->dout = 0;
        top_->reg_addr = 0;
        top_->reg_byte = 0;
        top_->reg_wdata = 0;
        top_->reg_write = 0;
        top_->reg_read = 0;
        top_->eval();

        // Hold reset with both clocks running, then release
        for (int edge = 0; edge < 400; ++edge) advance();
        top_->rst_n = 1;
        for (int cycle = 0; cycle < 8; ++cycle) reference_fall();
        last_setting_ = top_->pi_setting;
    }

    ~Bench() {
        top_->final();
        if (trace_) std::fclose(trace_);
    }

    Bench(const Bench&) = delete;
    Bench& operator=(const Bench&) = delete;

    void open_trace(const std::string& path) {
        trace_ = std::fopen(path.c_str(), "w");
        if (!trace_) throw std::runtime_error("cannot write the trace " + path);
        std::fprintf(trace_, "word_clock,step");
        for (int s = 0; s < swetra::kSlicers; ++s) std::fprintf(trace_, ",%s", slicer_name(s).c_str());
        std::fprintf(trace_, ",errors,phase,ctle_code,msb_errors\n");
    }

    // Host port on clk_ref
    void write(int address, int value) {
        reference_fall();
        top_->reg_addr = address;
        top_->reg_wdata = value;
        top_->reg_write = 1;
        reference_fall();
        top_->reg_write = 0;
    }

    // Strobe a read and hold the address until reg_ready. A read that is never
    // answered stops the case.
    int read_byte(int address, int index) {
        reference_fall();
        top_->reg_addr = address;
        top_->reg_byte = index;
        top_->reg_read = 1;
        reference_fall();
        top_->reg_read = 0;
        for (long cycle = 0; cycle < kReadCycles; ++cycle) {
            if (top_->reg_ready) {
                read_cycles_ = cycle;
                return top_->reg_rdata;
            }
            reference_fall();
        }
        throw std::runtime_error("no answer to a read of register " + std::to_string(address) + " byte " +
                                 std::to_string(index) + " in " + std::to_string(kReadCycles) + " clk_ref cycles");
    }

    // Whole register, byte 0 first, so a wide register comes from one capture
    std::uint32_t read(int address) {
        std::uint32_t value = 0;
        for (int index = 0; index < register_bytes(address); ++index)
            value |= std::uint32_t(read_byte(address, index)) << (8 * index);
        return value;
    }

    // clk_ref cycles that the last byte waited for after its strobe
    long read_cycles() const { return read_cycles_; }

    bool settle_writes() {
        for (int attempt = 0; attempt < 256; ++attempt)
            if (!(read(kStatus) & kBusyBit)) return true;
        return false;
    }

    // Runs counted in word clocks
    long run_words(long count, const std::function<bool()>& stop = nullptr) {
        long start = word_clocks_;
        while (word_clocks_ - start < count) {
            advance();
            if (stop && stop()) break;
        }
        return word_clocks_ - start;
    }

    void run_reference_cycles(long count) {
        for (long cycle = 0; cycle < count; ++cycle) reference_fall();
    }

    int trim_word(int slicer) const {
        return (top_->trim[slicer / 4] >> (8 * (slicer % 4))) & 0xFF;
    }

    std::array<int, swetra::kSlicers> trims() const {
        std::array<int, swetra::kSlicers> words{};
        for (int s = 0; s < swetra::kSlicers; ++s) words[s] = trim_word(s);
        return words;
    }

    // Words driven on the first word clock of the eye search
    const std::array<int, swetra::kSlicers>& eye_trims() const { return eye_trims_; }

    void stop_clock() { clock_running_ = false; }

    // Restart clk2g at its next edge from now, not where it stopped
    void start_clock() {
        next_fast_ = now_ + kClk2gHalf;
        clock_running_ = true;
    }
    void set_sending(bool sending) { sending_ = sending; }

    // Flip one dout bit on each listed cycle from now on
    void inject(const std::vector<std::uint16_t>& masks) { flips_ = masks; flip_index_ = 0; }
    bool injecting() const { return flip_index_ < flips_.size(); }

    // Walk of the interpolator setting, as the slice sees it each 2 GHz cycle
    struct Step {
        long cycle;
        int setting;
    };
    void clear_walk() {
        walk_.clear();
        code_changes_ = 0;
    }
    const std::vector<Step>& walk() const { return walk_; }
    long code_changes() const { return code_changes_; }
    long setting_jumps() const { return setting_jumps_; }
    long shortest_step_gap() const { return shortest_gap_; }
    long eye_words() const { return eye_words_; }

    long word_clocks() const { return word_clocks_; }
    int latency_cycles() const { return lane_.latency_cycles(); }
    Vrx_logic& top() { return *top_; }
    const swetra::Controls& last_controls() const { return last_controls_; }

private:
    void advance() {
        std::int64_t next = clock_running_ ? std::min(next_fast_, next_reference_) : next_reference_;
        now_ = next;
        if (clock_running_ && next_fast_ == next) {
            if (top_->clk2g) {
                top_->clk2g = 0;
                drive_cycle();
            } else {
                top_->clk2g = 1;
            }
            next_fast_ += kClk2gHalf;
        }
        if (next_reference_ == next) {
            top_->clk_ref = !top_->clk_ref;
            next_reference_ += kClkRefHalf;
        }
        bool word_clock_was = top_->clk_word;
        top_->eval();
        if (!word_clock_was && top_->clk_word) word_clock();
    }

    void reference_fall() {
        while (true) {
            bool was_high = top_->clk_ref;
            advance();
            if (was_high && !top_->clk_ref) return;
        }
    }

    int prbs_bit() {
        int bit = ((prbs_ >> 6) ^ (prbs_ >> 5)) & 1;
        prbs_ = ((prbs_ << 1) | bit) & 0x7F;
        return bit;
    }

    // One 2 GHz cycle of the slice, launched after the falling edge of clk2g
    void drive_cycle() {
        static const int gray[4] = {-3, -1, 3, 1};
        std::array<int, swetra::kSymbolsPerCycle> symbols{};
        for (int j = 0; j < swetra::kSymbolsPerCycle; ++j) {
            if (sending_) {
                int msb = prbs_bit();
                int lsb = prbs_bit();
                symbols[j] = gray[2 * msb + lsb];
            }
        }

        swetra::Controls controls;
        controls.cal = top_->cal;
        controls.ctle_code = top_->ctle_code;
        controls.phase = top_->pi_setting;
        for (int s = 0; s < swetra::kSlicers; ++s) controls.trim[s] = trim_word(s);
        if (cycles_ > 0 && controls.ctle_code != last_controls_.ctle_code) ++code_changes_;
        last_controls_ = controls;
        follow_setting(controls.phase);

        std::uint16_t dout = lane_.cycle(symbols, controls);
        if (flip_index_ < flips_.size()) dout ^= flips_[flip_index_++];
        top_->dout = dout;
        count_msb_errors(dout);
        ++cycles_;
    }

    // Record each change of the setting, with any that is not one step forward
    void follow_setting(int setting) {
        if (setting == last_setting_) return;
        int move = (setting - last_setting_ + kSettings) % kSettings;
        if (move != 1) ++setting_jumps_;
        if (last_step_cycle_ >= 0) shortest_gap_ = std::min(shortest_gap_, cycles_ - last_step_cycle_);
        last_step_cycle_ = cycles_;
        last_setting_ = setting;
        walk_.push_back({cycles_, setting});
    }

    // Check the msb stream against its own PRBS7 recursion, for the trace
    void count_msb_errors(std::uint16_t dout) {
        for (int j = 0; j < swetra::kSymbolsPerCycle; ++j) {
            int msb = (dout >> (2 * j)) & 1;
            int predicted = ((msb_history_ >> 6) ^ (msb_history_ >> 5)) & 1;
            if (msb_seen_ >= 7 && msb != predicted) ++msb_errors_;
            msb_history_ = ((msb_history_ << 1) | msb) & 0x7F;
            msb_seen_ = std::min(msb_seen_ + 1, 7);
        }
    }

    void word_clock() {
        ++word_clocks_;
        if (top_->step == kEyeStep) {
            if (eye_words_ == 0) eye_trims_ = trims();
            ++eye_words_;
        }
        if (trace_) {
            std::fprintf(trace_, "%ld,%d", word_clocks_, int(top_->step));
            for (int s = 0; s < swetra::kSlicers; ++s) std::fprintf(trace_, ",%d", signed_position(trim_word(s)));
            std::fprintf(trace_, ",%d,%d,%d,%ld\n", int(top_->word_errors), int(top_->pi_setting),
                         int(top_->ctle_code), msb_errors_);
        }
        msb_errors_ = 0;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;
    swetra::Lane lane_;
    swetra::Controls last_controls_;
    std::array<int, swetra::kSlicers> eye_trims_{};
    std::FILE* trace_ = nullptr;

    std::int64_t now_ = 0;
    std::int64_t next_fast_ = kClk2gHalf;
    std::int64_t next_reference_ = 3 * kClkRefHalf / 2;
    bool clock_running_ = true;
    bool sending_ = true;
    int prbs_ = 0x7F;
    long word_clocks_ = 0;
    long cycles_ = 0;
    long eye_words_ = 0;
    int last_setting_ = 0;
    long last_step_cycle_ = -1;
    long setting_jumps_ = 0;
    long code_changes_ = 0;
    long shortest_gap_ = LONG_MAX;
    std::vector<Step> walk_;
    unsigned msb_history_ = 0;
    int msb_seen_ = 0;
    long msb_errors_ = 0;
    long read_cycles_ = 0;
    std::vector<std::uint16_t> flips_;
    std::size_t flip_index_ = 0;
};

struct Setup {
    swetra::Parameters parameters;
    std::vector<double> channel;
    double step_s = 0.0;
};

// Training and wake, each counted in word clocks
struct Training {
    bool done = false;
    long word_clocks = 0;
};

// Run until done rises, after the done of any earlier run has dropped, or until the
// sequencer gives up. A failed sequence is watched a while longer for a late done.
Training run_to_done(Bench& bench, long start, long limit) {
    bool cleared = false;
    bool started = false;
    bench.run_words(limit - (bench.word_clocks() - start), [&] {
        int step = bench.top().step;
        cleared = cleared || bench.top().done == 0;
        started = started || (step != kIdleStep && step != kFailedStep);
        return (cleared && bench.top().done != 0) || (started && step == kFailedStep);
    });
    if (bench.top().step == kFailedStep) bench.run_words(kFailedWords, [&] { return bench.top().done != 0; });
    Training result;
    result.done = cleared && bench.top().done != 0;
    result.word_clocks = bench.word_clocks() - start;
    return result;
}

// The logic chooses its own CTLE code, so training writes none
Training train(Bench& bench, long limit) {
    long start = bench.word_clocks();
    bench.write(kCommand, kTrain);
    return run_to_done(bench, start, limit);
}

Training wake(Bench& bench, long limit) {
    long start = bench.word_clocks();
    bench.write(kCommand, kWake);
    return run_to_done(bench, start, limit);
}

// Offset that no trim code can cancel: the reach of the end words past the
// zero-code threshold, with a quarter more
double beyond_range_mv(const swetra::Parameters& parameters) {
    double lowest = parameters.get("trim_mv_w127");
    double minus_zero = parameters.get("trim_mv_w0");
    double plus_zero = parameters.get("trim_mv_w128");
    double highest = parameters.get("trim_mv_w255");
    if (!(lowest < minus_zero && minus_zero <= plus_zero && plus_zero < highest))
        throw std::invalid_argument("trim transfer in the parameters is not monotonic");
    double zero = 0.5 * (minus_zero + plus_zero);
    double reach = std::max(highest - zero, zero - lowest);
    return 1.25 * reach + std::fabs(zero);
}

std::string offset_name(int slicer) { return "offset_mv_" + slicer_name(slicer); }

// What the eye search left in the registers
struct Outcome {
    int ctle_code = 0;
    int setting = 0;
    bool eye_timeout = false;
    std::array<int, swetra::kCodes> runs{};
    std::array<int, swetra::kSlicers> trims{};
    std::array<int, swetra::kSlicers> eye_trims{};
};

Outcome read_outcome(Bench& bench) {
    Outcome outcome;
    bench.run_reference_cycles(32);
    std::uint32_t eye = bench.read(kEye);
    outcome.ctle_code = int(eye & 7);
    outcome.eye_timeout = (eye & kEyeTimeoutBit) != 0;
    outcome.setting = int(bench.read(kPhase));
    std::uint32_t low = bench.read(kEyeRunsLow);
    std::uint32_t high = bench.read(kEyeRunsHigh);
    for (int code = 0; code < 4; ++code) {
        outcome.runs[code] = int((low >> (8 * code)) & 0xFF);
        outcome.runs[code + 4] = int((high >> (8 * code)) & 0xFF);
    }
    outcome.trims = bench.trims();
    outcome.eye_trims = bench.eye_trims();
    return outcome;
}

int circular(int value, int size) { return ((value % size) + size) % size; }

// Write a setting and wait out the forward walk to it
bool walk_to(Bench& bench, int target) {
    int distance = circular(target - bench.top().pi_setting, kSettings);
    bench.write(kPhase, target);
    if (!bench.settle_writes()) return false;
    bench.run_words(kPhaseSettleCycles / 4 * (distance + 2));
    bench.run_reference_cycles(32);
    return true;
}

// Eye of one CTLE code by an independent scan of the model
struct Eye {
    std::array<bool, kWeights> pass{};
    int run = 0;
    double centre = 0.0;
    bool wraps = false;
    int disagreeing = 0;
    int loose_run = 0;  // longest run of weights clean in at least one quadrant
};

// Longest circular run of passing weights, found from the start of each run
void widest_run(Eye& eye) {
    eye.run = 0;
    for (int start = 0; start < kWeights; ++start) {
        if (!eye.pass[start] || eye.pass[circular(start - 1, kWeights)]) continue;
        int length = 0;
        while (length < kWeights && eye.pass[circular(start + length, kWeights)]) ++length;
        if (length > eye.run) {
            eye.run = length;
            eye.centre = std::fmod(start + 0.5 * (length - 1), double(kWeights));
            eye.wraps = start + length > kWeights;
        }
    }
    if (std::all_of(eye.pass.begin(), eye.pass.end(), [](bool pass) { return pass; })) {
        eye.run = kWeights;
        eye.centre = 0.5 * (kWeights - 1);
        eye.wraps = true;
    }
}

// Trim word moved by a number of positions along the signed trim axis, clamped at
// its ends. Bit 7 is the sign and bits 6:0 the magnitude, with word 0 just below
// the middle.
int moved_word(int word, int positions) {
    int position = (word & 0x80) ? (word & 0x7F) : -1 - (word & 0x7F);
    position = std::clamp(position + positions, -128, 127);
    return position >= 0 ? 0x80 | position : (-1 - position) & 0x7F;
}

// The model played with PRBS7 and its msb stream checked against the recursion
class Scanner {
public:
    Scanner(const swetra::Parameters& parameters, const Setup& setup)
        : lane_(parameters, setup.channel, setup.step_s) {}

    // msb errors at one code and setting after a settle. A stream of zeros counts as an
    // error. The setting is walked there one step forward a cycle, as the slice allows.
    long errors(const swetra::Controls& controls) {
        static const int gray[4] = {-3, -1, 3, 1};
        long count = 0;
        long ones = 0;
        swetra::Controls walking = controls;
        walking.phase = setting_;
        for (int cycle = 0; cycle < kScanSettleCycles + kScanCycles; ++cycle) {
            if (walking.phase != controls.phase) {
                walking.phase = circular(walking.phase + 1, kSettings);
                cycle = 0;
            }
            setting_ = walking.phase;
            std::array<int, swetra::kSymbolsPerCycle> symbols{};
            for (int j = 0; j < swetra::kSymbolsPerCycle; ++j) {
                int msb = next_bit();
                symbols[j] = gray[2 * msb + next_bit()];
            }
            std::uint16_t dout = lane_.cycle(symbols, walking);
            for (int j = 0; j < swetra::kSymbolsPerCycle; ++j) {
                int msb = (dout >> (2 * j)) & 1;
                int predicted = ((history_ >> 6) ^ (history_ >> 5)) & 1;
                history_ = ((history_ << 1) | msb) & 0x7F;
                if (cycle < kScanSettleCycles) continue;
                ones += msb;
                if (msb != predicted) ++count;
            }
        }
        return ones == 0 ? std::max(count, 1L) : count;
    }

private:
    int next_bit() {
        int bit = ((prbs_ >> 6) ^ (prbs_ >> 5)) & 1;
        prbs_ = ((prbs_ << 1) | bit) & 0x7F;
        return bit;
    }

    swetra::Lane lane_;
    int prbs_ = 0x7F;
    unsigned history_ = 0;
    int setting_ = 0;
};

// Trims with the centre slicers probe words off, banks 0 and 2 above and banks 1 and 3 below
std::array<int, swetra::kSlicers> probed(std::array<int, swetra::kSlicers> trims, int probe) {
    for (int bank = 0; bank < 4; ++bank) {
        int& centre = trims[3 * bank + 1];
        centre = moved_word(centre, bank % 2 ? -probe : probe);
    }
    return trims;
}

// Walk the model through every setting of every code, one step a cycle as the slice
// allows, with the given trims, and count msb errors against the PRBS7 recursion.
// The centre slicers sit probe words off their trims as the logic's search puts them.
std::array<Eye, swetra::kCodes> scan_model(const swetra::Parameters& parameters, const Setup& setup,
                                           const std::array<int, swetra::kSlicers>& trims,
                                           int probe = kProbeWords) {
    Scanner scanner(parameters, setup);
    swetra::Controls controls;
    controls.trim = probed(trims, probe);

    std::array<Eye, swetra::kCodes> eyes{};
    for (int code = 0; code < swetra::kCodes; ++code) {
        std::array<long, kSettings> errors{};
        for (int setting = 0; setting < kSettings; ++setting) {
            controls.ctle_code = code;
            controls.phase = setting;
            errors[setting] = scanner.errors(controls);
        }

        // A weight passes when it is error-free in all four quadrants. The logic tests
        // each weight in one quadrant only, so where the quadrants disagree its run may
        // reach the loose run, that of the weights clean in at least one quadrant.
        Eye& eye = eyes[code];
        Eye loose;
        for (int weight = 0; weight < kWeights; ++weight) {
            int clean = 0;
            for (int quadrant = 0; quadrant < 4; ++quadrant) clean += errors[quadrant * kWeights + weight] == 0;
            eye.pass[weight] = clean == 4;
            loose.pass[weight] = clean > 0;
            if (clean != 0 && clean != 4) ++eye.disagreeing;
        }
        widest_run(eye);
        widest_run(loose);
        eye.loose_run = loose.run;
    }
    return eyes;
}

// Deepest probe, from the search's own, at which one weight of a code is error-free
// in every quadrant, or one word less than the search's probe when it fails there
int centre_depth(const swetra::Parameters& parameters, const Setup& setup,
                 const std::array<int, swetra::kSlicers>& trims, int code, int weight, int probe) {
    Scanner scanner(parameters, setup);
    swetra::Controls controls;
    controls.ctle_code = code;
    int depth = probe - 1;
    for (int trial = probe; trial <= kDeepestDepth; ++trial) {
        controls.trim = probed(trims, trial);
        bool clean = true;
        for (int quadrant = 0; quadrant < 4 && clean; ++quadrant) {
            controls.phase = quadrant * kWeights + weight;
            clean = scanner.errors(controls) == 0;
        }
        if (!clean) break;
        depth = trial;
    }
    return depth;
}

std::string mask_text(const Eye& eye) {
    std::string text;
    for (bool pass : eye.pass) text += pass ? '+' : '.';
    return text;
}

// Checks of a cold training's eye search against the independent scan
std::string check_eye(const swetra::Parameters& parameters, const Setup& setup, const Outcome& outcome,
                      const std::string& name, bool straddles, double* centre = nullptr,
                      int probe = kProbeWords) {
    auto eyes = scan_model(parameters, setup, outcome.trims, probe);
    auto widest_of = [](const std::array<Eye, swetra::kCodes>& scanned) {
        int widest = 0;
        for (const Eye& eye : scanned) widest = std::max(widest, eye.run);
        return widest;
    };

    // Scan again without the probe where the logic searched again
    int searched = probe;
    if (widest_of(eyes) < kNarrowestEye) {
        std::printf("%s: no code passes under the probe in the scan, scanned again without it\n", name.c_str());
        eyes = scan_model(parameters, setup, outcome.trims, 0);
        searched = 0;
    }
    int widest = widest_of(eyes);
    for (int code = 0; code < swetra::kCodes; ++code)
        std::printf("%s: code %d scan %s run %d (loose %d, %d weights disagreeing) centre %.1f, logic run %d\n",
                    name.c_str(), code, mask_text(eyes[code]).c_str(), eyes[code].run, eyes[code].loose_run,
                    eyes[code].disagreeing, eyes[code].centre, outcome.runs[code]);
    const Eye& chosen = eyes[outcome.ctle_code];
    int weight = outcome.setting % kWeights;
    double off = std::fabs(weight - chosen.centre);
    off = std::min(off, kWeights - off);
    std::printf("%s: logic chose code %d setting %d (weight %d), scan centre %.1f, %.1f steps off\n",
                name.c_str(), outcome.ctle_code, outcome.setting, weight, chosen.centre, off);
    std::fflush(stdout);
    if (centre && chosen.run > 0) *centre = chosen.centre;

    if (outcome.eye_timeout) return "eye-search time-out flag set";

    // Check the probe on the centre slicers, up in banks 0 and 2 and down in 1 and 3
    for (int bank = 0; bank < 4; ++bank) {
        int slicer = 3 * bank + 1;
        int expected = moved_word(outcome.trims[slicer], bank % 2 ? -probe : probe);
        if (outcome.eye_trims[slicer] != expected)
            return "slicer " + slicer_name(slicer) + " searched at word " + std::to_string(outcome.eye_trims[slicer]) +
                   ", expected " + std::to_string(expected);
    }
    if (straddles && !chosen.wraps) return "the scan's eye of the chosen code does not straddle the walk's start";
    if (chosen.run < kNarrowestEye)
        return "code " + std::to_string(outcome.ctle_code) + " has a scan run of " + std::to_string(chosen.run) +
               ", under the narrowest eye";

    // The chosen code passes within one word as deep at its centre as the deepest code.
    // The search ranks by depth, not by the run, so a narrower run can rightly win.
    int deepest = -1;
    int chosen_depth = -1;
    for (int code = 0; code < swetra::kCodes; ++code) {
        if (eyes[code].run < kNarrowestEye) continue;
        int depth = centre_depth(parameters, setup, outcome.trims, code, int(eyes[code].centre), searched);
        std::printf("%s: code %d passes %d words deep at weight %d\n", name.c_str(), code, depth,
                    int(eyes[code].centre));
        deepest = std::max(deepest, depth);
        if (code == outcome.ctle_code) chosen_depth = depth;
    }
    std::fflush(stdout);
    if (chosen_depth + 1 < deepest)
        return "code " + std::to_string(outcome.ctle_code) + " passes " + std::to_string(chosen_depth) +
               " words deep, the deepest code " + std::to_string(deepest);
    // The logic's run of each code lies between the scan's run in every quadrant and its
    // loose run, within one weight for the logic's own noise
    for (int code = 0; code < swetra::kCodes; ++code)
        if (outcome.runs[code] < eyes[code].run - 1 || outcome.runs[code] > eyes[code].loose_run + 1)
            return "code " + std::to_string(code) + " run " + std::to_string(outcome.runs[code]) +
                   " outside the scan's runs of " + std::to_string(eyes[code].run) + " (every quadrant) to " +
                   std::to_string(eyes[code].loose_run) + " (any quadrant), within one";
    if (!chosen.pass[weight]) return "final weight " + std::to_string(weight) + " fails in the scan";
    if (off > 1.0) return "final weight " + std::to_string(weight) + " is more than one step from the scan's centre";
    return "";
}

// Every change of the setting one step forward, at least a settle time apart
std::string check_walk(const Bench& bench) {
    if (bench.setting_jumps() != 0) return std::to_string(bench.setting_jumps()) + " jumps of the setting";
    if (bench.shortest_step_gap() < kPhaseSettleCycles)
        return "steps of the setting " + std::to_string(bench.shortest_step_gap()) + " cycles apart";
    return "";
}

// Weights at which the skewed cases put the scan's eye centre of the default run. At
// weight 0 the eye straddles the walk's start, which is setting 0 after reset.
struct Skew {
    int centre;
    bool straddles;
};
const Skew kSkews[] = {{0, true}, {5, false}, {10, false}};

// Slicer noise that closes every eye, far above the model's own
constexpr double kClosingNoiseMv = 40.0;

// Noise that closes every code under the deepest probe and leaves the plain eye open
constexpr double kProbeClosingNoiseMv = 4.0;
constexpr int kDeepestProbeWords = 14;

class Cases {
public:
    explicit Cases(const Setup& setup) : setup_(setup) {}

    int run() {
        // Trained link shared by the cases that need one
        std::printf("cases: cold training\n");
        auto bench = std::make_unique<Bench>(setup_.parameters, setup_.channel, setup_.step_s);
        std::printf("cases: model latency of %d cycles\n", bench->latency_cycles());
        Outcome outcome;
        bool trained = check("cold_training", [&] { return cold_training(*bench, outcome); });
        std::string untrained = "no trained link, cold training failed";
        check("eye_default", [&] {
            return trained ? check_eye(setup_.parameters, setup_, outcome, "eye_default", false, &centre_) : untrained;
        });
        check("prbs_count", [&] { return trained ? prbs_count(*bench) : untrained; });
        check("wake", [&] { return trained ? wake_retained(*bench) : untrained; });
        check("override", [&] { return trained ? override_codes(*bench) : untrained; });
        check("phase_write", [&] { return trained ? phase_write(*bench) : untrained; });
        check("error_carry", [&] { return trained ? error_carry(*bench) : untrained; });
        check("stale_read", [&] { return trained ? stale_read(*bench) : untrained; });
        check("clock_lost", [&] { return trained ? clock_lost(*bench) : untrained; });
        bench.reset();

        // Move the forwarded clock against the data, by whole steps of the mean
        // interpolator step from the default run's eye centre
        double step_ps = (setup_.parameters.get("pi_delay_ps_w15") - setup_.parameters.get("pi_delay_ps_w0")) /
                         (kWeights - 1);
        for (const Skew& skew : kSkews) {
            std::string name = "eye_centre_" + std::to_string(skew.centre);
            check(name, [&] {
                if (centre_ < 0) return std::string("no eye centre from the default run");
                double shift_ps = std::round(centre_ - skew.centre) * step_ps;
                return skewed_eye(name, shift_ps, skew.straddles);
            });
        }

        // Every eye closed by the model's noise
        check("eye_closed", [&] { return eye_closed(); });

        // Every code closed under the deepest probe, open without it
        check("eye_probe_fallback", [&] { return eye_probe_fallback(); });

        // Host's own code and setting, with the eye search off
        check("eye_search_off", [&] { return trained ? eye_search_off(outcome) : untrained; });

        // One slicer beyond trim range, for both signs, upper and lower
        double beyond = beyond_range_mv(setup_.parameters);
        std::printf("cases: offsets beyond range of %.1f mV\n", beyond);
        for (int slicer : {5, 6}) {
            for (int sign : {1, -1}) {
                std::string name = "range_" + slicer_name(slicer) + (sign > 0 ? "_positive" : "_negative");
                check(name, [&] { return out_of_range(slicer, sign * beyond); });
            }
        }

        figure("failures", failures_);
        figure("cases", cases_);
        return failures_;
    }

private:
    bool check(const std::string& name, const std::function<std::string()>& body) {
        std::string reason;
        try {
            reason = body();
        } catch (const std::exception& error) {
            reason = std::string("exception: ") + error.what();
        }
        ++cases_;
        if (reason.empty()) {
            std::printf("case %s: pass\n", name.c_str());
        } else {
            ++failures_;
            std::printf("case %s: FAIL %s\n", name.c_str(), reason.c_str());
        }
        std::fflush(stdout);
        return reason.empty();
    }

    std::string cold_training(Bench& bench, Outcome& outcome) {
        if (bench.top().pi_setting != 0) return "setting not 0 after reset";
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (!result.done) return "done never came in " + std::to_string(result.word_clocks) + " word clocks";
        std::printf("cold_training: done after %ld word clocks, eye search %ld\n", result.word_clocks,
                    bench.eye_words());
        if (result.word_clocks >= kTrainingBudget)
            return "training took " + std::to_string(result.word_clocks) + " word clocks";
        if (bench.eye_words() > kEyeBudget) return "eye search took " + std::to_string(bench.eye_words()) + " word clocks";

        std::uint32_t status = bench.read(kStatus);
        if (status & kTimeoutBit) return "time-out flag set";
        if (std::uint32_t flags = bench.read(kRangeFlags)) return "range flags " + std::to_string(flags);
        if (std::uint32_t flags = bench.read(kEndFlags)) return "end-code flags " + std::to_string(flags);
        outcome = read_outcome(bench);
        if (int(bench.read(kCtleCode)) != outcome.ctle_code) return "ctle_code differs from the chosen code";
        if (bench.top().ctle_code != outcome.ctle_code) return "the slice is not at the chosen code";
        if (bench.top().pi_setting != outcome.setting) return "setting register differs from pi_setting";
        if (std::string walk = check_walk(bench); !walk.empty()) return walk;

        // Count errors over a clean run after done
        bench.run_words(kCleanWords);
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors after done";
        return "";
    }

    std::string prbs_count(Bench& bench) {
        bench.write(kCommand, kClear);
        if (!bench.settle_writes()) return "clear never reached the word clock";
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors before injection";

        // Flip msb and lsb bits of different symbols, five cycles apart
        const int msb_flips = 23;
        const int lsb_flips = 17;
        std::vector<std::uint16_t> masks;
        for (int flip = 0; flip < msb_flips + lsb_flips; ++flip) {
            int symbol = (3 * flip) % swetra::kSymbolsPerCycle;
            int bit = flip < msb_flips ? 2 * symbol : 2 * symbol + 1;
            masks.push_back(std::uint16_t(1u << bit));
            for (int gap = 0; gap < 4; ++gap) masks.push_back(0);
        }
        bench.inject(masks);
        bench.run_words(long(masks.size()) / 4 + 64);
        bench.run_reference_cycles(32);
        if (bench.injecting()) return "injection did not finish";

        long whole = bench.read(kErrors);
        long msb = bench.read(kMsbErrors);
        if (whole != msb_flips + lsb_flips || msb != msb_flips)
            return "counted " + std::to_string(whole) + " and " + std::to_string(msb) + " on msb, injected " +
                   std::to_string(msb_flips + lsb_flips) + " and " + std::to_string(msb_flips);
        if (!bench.top().locked) return "checker lost lock";
        return "";
    }

    std::string wake_retained(Bench& bench) {
        auto before = bench.trims();
        int setting = bench.top().pi_setting;
        int code = bench.top().ctle_code;
        bench.clear_walk();
        bench.set_sending(false);
        bench.run_words(kIdleWords);
        if (bench.trims() != before) return "codes moved while idle";
        bench.set_sending(true);

        Training result = wake(bench, kWakeTimeout + kMarginWords);
        if (!result.done) return "done never came after wake";
        std::printf("wake: done after %ld word clocks\n", result.word_clocks);
        if (bench.trims() != before) return "wake changed a code";
        for (int s = 0; s < swetra::kSlicers; ++s)
            if (int(bench.read(kTrimFirst + s)) != before[s]) return "register of " + slicer_name(s) + " differs";
        if (!bench.walk().empty()) return "the setting moved during idle or wake";
        if (bench.top().pi_setting != setting) return "wake changed the setting";
        if (bench.top().ctle_code != code) return "wake changed the CTLE code";
        if (int(bench.read(kPhase)) != setting) return "setting register differs after wake";
        return "";
    }

    std::string override_codes(Bench& bench) {
        const int slicer = 4;
        int original = bench.trim_word(slicer);
        int forced = original ^ 0x03;
        int trained_code = bench.top().ctle_code;
        int other_code = (trained_code + 3) % 8;

        bench.write(kTrimFirst + slicer, forced);
        bench.write(kCtleCode, other_code);
        if (!bench.settle_writes()) return "writes never reached the word clock";
        bench.run_words(4);
        if (bench.last_controls().trim[slicer] != forced) return "model did not receive the trim";
        if (bench.last_controls().ctle_code != other_code) return "model did not receive ctle_code";
        if (int(bench.read(kTrimFirst + slicer)) != forced) return "trim register reads back wrong";
        if (int(bench.read(kCtleCode)) != other_code) return "ctle_code register reads back wrong";
        if (bench.last_controls().phase != bench.top().pi_setting) return "model did not receive the setting";
        if (int(bench.read(kOuter)) != kDefaultOuter) return "outer threshold register reads back wrong";

        // Restore both codes
        bench.write(kTrimFirst + slicer, original);
        bench.write(kCtleCode, trained_code);
        if (!bench.settle_writes()) return "restore never reached the word clock";
        bench.run_words(4);
        if (bench.last_controls().trim[slicer] != original) return "model did not receive the restored trim";
        return "";
    }

    // Walk forward to written settings, across the wrap, and one step back,
    // which takes 62 steps, then return to the trained setting
    std::string phase_write(Bench& bench) {
        int start = bench.top().pi_setting;
        for (int target : {60, 4, 2, start}) {
            int from = bench.top().pi_setting;
            int distance = circular(target - from, kSettings);
            bench.clear_walk();
            if (!walk_to(bench, target)) return "setting write never reached the word clock";

            const auto& walk = bench.walk();
            std::printf("phase_write: %d to %d in %zu steps\n", from, target, walk.size());
            if (int(walk.size()) != distance)
                return "walk from " + std::to_string(from) + " to " + std::to_string(target) + " took " +
                       std::to_string(walk.size()) + " steps, forward is " + std::to_string(distance);
            int previous = from;
            for (std::size_t n = 0; n < walk.size(); ++n) {
                if (walk[n].setting != circular(previous + 1, kSettings))
                    return "step from " + std::to_string(previous) + " to " + std::to_string(walk[n].setting);
                if (n > 0 && walk[n].cycle - walk[n - 1].cycle < kPhaseSettleCycles)
                    return "steps " + std::to_string(walk[n].cycle - walk[n - 1].cycle) + " cycles apart";
                previous = walk[n].setting;
            }
            if (bench.top().pi_setting != target) return "setting stopped at " + std::to_string(bench.top().pi_setting);
            if (int(bench.read(kPhase)) != target) return "setting register reads back wrong";
        }
        return check_walk(bench);
    }

    std::string skewed_eye(const std::string& name, double shift_ps, bool straddles) {
        swetra::Parameters parameters = setup_.parameters;
        parameters.set("ck_phase_ps", parameters.get("ck_phase_ps") + shift_ps);
        std::printf("%s: ck_phase_ps %.2f, %+.2f ps from the default\n", name.c_str(),
                    parameters.get("ck_phase_ps"), shift_ps);
        Bench bench(parameters, setup_.channel, setup_.step_s);
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (!result.done) return "done never came in " + std::to_string(result.word_clocks) + " word clocks";
        std::printf("%s: done after %ld word clocks, eye search %ld\n", name.c_str(), result.word_clocks,
                    bench.eye_words());
        if (result.word_clocks >= kTrainingBudget)
            return "training took " + std::to_string(result.word_clocks) + " word clocks";
        if (std::string walk = check_walk(bench); !walk.empty()) return walk;
        Outcome outcome = read_outcome(bench);
        bench.run_words(kCleanWords);
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors after done";
        return check_eye(parameters, setup_, outcome, name, straddles);
    }

    std::string eye_closed() {
        swetra::Parameters parameters = setup_.parameters;
        parameters.set("noise_mv", kClosingNoiseMv);
        Bench bench(parameters, setup_.channel, setup_.step_s);
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (result.done) return "done came after " + std::to_string(result.word_clocks) + " word clocks";
        Outcome outcome = read_outcome(bench);
        std::uint32_t status = bench.read(kStatus);
        int widest = *std::max_element(outcome.runs.begin(), outcome.runs.end());
        std::printf("eye_closed: widest run %d, eye search %ld word clocks\n", widest, bench.eye_words());
        if (!outcome.eye_timeout) return "eye-search time-out flag not set";
        if (!(status & kTimeoutBit)) return "time-out flag not set";
        if (int((status >> 9) & 7) != kEyeStep) return "timed out in step " + std::to_string((status >> 9) & 7);
        if (status & kDoneBit) return "status shows done";
        if (widest >= kNarrowestEye) return "a run of " + std::to_string(widest) + " steps";
        if (std::uint32_t flags = bench.read(kRangeFlags)) return "range flags " + std::to_string(flags);
        return check_walk(bench);
    }

    std::string eye_probe_fallback() {
        swetra::Parameters parameters = setup_.parameters;
        parameters.set("noise_mv", kProbeClosingNoiseMv);
        Bench bench(parameters, setup_.channel, setup_.step_s);
        bench.write(kEye, kEyeSearchBit | std::uint32_t(kDeepestProbeWords / 2) << kProbeShift);
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (!result.done) return "training never finished";
        Outcome outcome = read_outcome(bench);
        std::printf("eye_probe_fallback: eye search %ld word clocks\n", bench.eye_words());
        if (bench.eye_words() <= kEyeBudget) return "the search ran once";
        return check_eye(parameters, setup_, outcome, "eye_probe_fallback", false, nullptr, kDeepestProbeWords);
    }

    // Train at the cold training's code and weight, one quadrant on, with the
    // eye search off. The host's code and setting must stay.
    std::string eye_search_off(const Outcome& trained) {
        Bench bench(setup_.parameters, setup_.channel, setup_.step_s);
        if (!(bench.read(kEye) & kEyeSearchBit)) return "eye search bit clear after reset";
        if (int(2 * ((bench.read(kEye) >> kProbeShift) & 7)) != kProbeWords)
            return "probe field reads " + std::to_string((bench.read(kEye) >> kProbeShift) & 7) + " after reset";
        int code = trained.ctle_code;
        int setting = circular(trained.setting + kWeights, kSettings);

        // Clear the bit, then write the code and walk to the setting
        bench.write(kEye, 0);
        bench.write(kCtleCode, code);
        if (!walk_to(bench, setting)) return "writes never reached the word clock";
        if (bench.read(kEye) & kEyeSearchBit) return "eye search bit reads back set after clearing";
        if (bench.top().pi_setting != setting) return "setting stopped at " + std::to_string(bench.top().pi_setting);
        if (bench.top().ctle_code != code) return "the slice is not at the written code";
        if (std::string walk = check_walk(bench); !walk.empty()) return walk;
        std::printf("eye_search_off: code %d, setting %d walked in %zu steps\n", code, setting, bench.walk().size());

        // Train, and hold the code and setting throughout
        bench.clear_walk();
        auto before = bench.trims();
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (!result.done) return "done never came in " + std::to_string(result.word_clocks) + " word clocks";
        std::printf("eye_search_off: done after %ld word clocks\n", result.word_clocks);
        if (bench.eye_words() != 0) return "the eye search ran for " + std::to_string(bench.eye_words()) + " word clocks";
        if (!bench.walk().empty()) return "the setting moved " + std::to_string(bench.walk().size()) + " times";
        if (bench.code_changes() != 0) return "the CTLE code changed " + std::to_string(bench.code_changes()) + " times";
        if (bench.trims() == before) return "no trim moved";

        // Check the registers and a clean run after done
        std::uint32_t status = bench.read(kStatus);
        if (status & kTimeoutBit) return "time-out flag set";
        if (std::uint32_t flags = bench.read(kRangeFlags)) return "range flags " + std::to_string(flags);
        if (std::uint32_t flags = bench.read(kEndFlags)) return "end-code flags " + std::to_string(flags);
        Outcome outcome = read_outcome(bench);
        if (outcome.eye_timeout) return "eye-search time-out flag set";
        for (int code_run : outcome.runs)
            if (code_run != 0) return "an eye run of " + std::to_string(code_run) + " with the search off";
        if (int(bench.read(kCtleCode)) != code) return "ctle_code register reads back wrong";
        if (outcome.setting != setting) return "setting register reads back wrong";
        bench.run_words(kCleanWords);
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors after done";
        return "";
    }

    // An error count that carries from 0xFF to 0x100 between the reads of its
    // byte 0 and byte 1. Byte 1 must come from the capture that byte 0 made.
    std::string error_carry(Bench& bench) {
        bench.write(kCommand, kClear);
        if (!bench.settle_writes()) return "clear never reached the word clock";
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors before injection";

        // Flip 255 msb bits, one every five cycles
        auto flips = [&bench](int count) {
            std::vector<std::uint16_t> masks;
            for (int flip = 0; flip < count; ++flip) {
                masks.push_back(std::uint16_t(1u << (2 * ((3 * flip) % swetra::kSymbolsPerCycle))));
                for (int gap = 0; gap < 4; ++gap) masks.push_back(0);
            }
            bench.inject(masks);
            bench.run_words(long(masks.size()) / 4 + 64);
            return !bench.injecting();
        };
        if (!flips(255)) return "first injection did not finish";
        int low = bench.read_byte(kErrors, 0);
        if (low != 0xFF) return "byte 0 reads " + std::to_string(low) + " after 255 errors";

        // One more error, then the rest of the count
        if (!flips(1)) return "second injection did not finish";
        int carried[3];
        for (int index = 1; index < 4; ++index) carried[index - 1] = bench.read_byte(kErrors, index);
        std::printf("error_carry: bytes 0x%02X 0x%02X 0x%02X 0x%02X across the carry\n", low, carried[0], carried[1],
                    carried[2]);
        if (carried[0] != 0 || carried[1] != 0 || carried[2] != 0)
            return "bytes 1 to 3 read " + std::to_string(carried[0]) + ", " + std::to_string(carried[1]) + ", " +
                   std::to_string(carried[2]) + " instead of the captured 0";

        // A new read of byte 0 captures the carried count
        std::uint32_t whole = bench.read(kErrors);
        std::uint32_t msb = bench.read(kMsbErrors);
        if (whole != 0x100 || msb != 0x100)
            return "counts read " + std::to_string(whole) + " and " + std::to_string(msb) + " on msb, expected 256";
        if (!bench.top().locked) return "checker lost lock";

        // Leave the counts clear for the cases after this one
        bench.write(kCommand, kClear);
        if (!bench.settle_writes()) return "clear never reached the word clock";
        return "";
    }

    // Reads with clk2g stopped, first before clock_lost rises and then after,
    // and a clean read once clk2g runs again
    std::string stale_read(Bench& bench) {
        std::uint32_t status = bench.read(kStatus);
        if (status & kStaleBit) return "stale bit set with clk2g running";

        // Time live reads at several phases of clk_ref against clk_word
        long fastest = LONG_MAX;
        long slowest = 0;
        for (int attempt = 0; attempt < 16; ++attempt) {
            bench.run_reference_cycles(attempt % 5);
            bench.read_byte(kStatus, 0);
            fastest = std::min(fastest, bench.read_cycles());
            slowest = std::max(slowest, bench.read_cycles());
        }
        std::printf("stale_read: live reads answered %ld to %ld clk_ref cycles after the strobe\n", fastest, slowest);
        if (slowest >= kStaleCycles) return "a live read took " + std::to_string(slowest) + " clk_ref cycles";
        int trim = bench.trim_word(0);

        // Wait out the request that clk_word no longer answers
        bench.stop_clock();
        status = std::uint32_t(bench.read_byte(kStatus, 0));
        long waited = bench.read_cycles();
        status |= std::uint32_t(bench.read_byte(kStatus, 1)) << 8;
        std::printf("stale_read: STATUS 0x%04X after %ld clk_ref cycles with clk2g stopped\n", status, waited);
        if (status & kClockLostBit) return "clock_lost already set";
        if (waited < kStaleCycles - 2 || waited > kStaleCycles + 8)
            return "answered after " + std::to_string(waited) + " clk_ref cycles, expected " + std::to_string(kStaleCycles);
        if (!(status & kStaleBit)) return "stale bit not set";
        if (!(status & kDoneBit) || int(status & 7) != kDoneStep) return "step and done lost";

        // A register with no clk_ref copy reads 0
        int stale_trim = bench.read_byte(kTrimFirst, 0);
        if (stale_trim != 0) return "trim of b0lo reads " + std::to_string(stale_trim) + " from clk_ref";

        // Restart clk2g. The first STATUS still reports the stale answers, the next does not.
        bench.start_clock();
        bench.run_words(512);
        std::uint32_t first = bench.read(kStatus);
        std::uint32_t second = bench.read(kStatus);
        std::printf("stale_read: STATUS 0x%04X then 0x%04X with clk2g running again\n", first, second);
        if (first & kClockLostBit) return "clock_lost set after the restart";
        if (!(first & kStaleBit)) return "stale bit cleared before it was read";
        if (second & kStaleBit) return "stale bit not cleared by its read";
        if (bench.read(kTrimFirst) != std::uint32_t(trim)) return "trim of b0lo reads wrong after the restart";
        if (!bench.top().done) return "training lost done";
        return "";
    }

    // clk2g stopped for good. Every read is answered from clk_ref at once.
    std::string clock_lost(Bench& bench) {
        if (bench.read(kStatus) & kClockLostBit) return "clock_lost set with clk2g running";

        bench.stop_clock();
        long words = bench.word_clocks();
        bench.run_reference_cycles(4096);
        if (bench.word_clocks() != words) return "clk_word still running";
        std::uint32_t status = bench.read(kStatus);
        if (bench.read_cycles() != 0) return "STATUS waited " + std::to_string(bench.read_cycles()) + " clk_ref cycles";
        if (!(status & kClockLostBit)) return "clock_lost not set";
        if (!(status & kStaleBit)) return "stale bit not set";
        if (!(status & kDoneBit) || int(status & 7) != kDoneStep) return "status lost done";
        if (status & kTimeoutBit) return "time-out flag set";
        if (std::uint32_t flags = bench.read(kRangeFlags)) return "range flags " + std::to_string(flags);
        std::uint32_t eye = bench.read(kEye);
        if (!(eye & kEyeSearchBit) || int(2 * ((eye >> kProbeShift) & 7)) != kProbeWords)
            return "EYE reads " + std::to_string(eye);
        return "";
    }

    std::string out_of_range(int slicer, double offset_mv) {
        swetra::Parameters parameters = setup_.parameters;
        parameters.set(offset_name(slicer), offset_mv);
        Bench bench(parameters, setup_.channel, setup_.step_s);

        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (result.done) return "done came after " + std::to_string(result.word_clocks) + " word clocks";
        std::uint32_t status = bench.read(kStatus);
        std::uint32_t flags = bench.read(kRangeFlags);
        if (!(status & kTimeoutBit)) return "time-out flag not set";
        if (flags != (1u << slicer)) return "range flags " + std::to_string(flags) + ", expected " + std::to_string(1u << slicer);
        if (status & kDoneBit) return "status shows done";
        return "";
    }

    const Setup& setup_;
    double centre_ = -1.0;
    int failures_ = 0;
    int cases_ = 0;
};

int train_mode(const Setup& setup, const std::string& trace, bool fixed_phase) {
    Bench bench(setup.parameters, setup.channel, setup.step_s);
    if (!trace.empty()) bench.open_trace(trace);

    // Turn the eye search off, and walk to the parameters' code and setting
    if (fixed_phase) {
        int code = int(setup.parameters.get("ctle_code"));
        int setting = int(setup.parameters.get("pi_setting"));
        std::printf("train: eye search off, ctle_code %d, pi_setting %d\n", code, setting);
        bench.write(kEye, 0);
        bench.write(kCtleCode, code);
        if (!walk_to(bench, setting)) throw std::runtime_error("register writes never reached the word clock");
        if (bench.top().pi_setting != setting || bench.top().ctle_code != code)
            throw std::runtime_error("the slice did not reach the written code and setting");
    }

    Training cold = train(bench, kTrainingTimeout + kMarginWords);
    if (cold.done) figure("train_word_clocks", cold.word_clocks);
    else std::printf("train_word_clocks = inf\n");
    figure("train_done", cold.done);

    // Eye search: the code and setting chosen, and the passing run of every code
    Outcome outcome = read_outcome(bench);
    if (fixed_phase) outcome.ctle_code = int(bench.read(kCtleCode));
    figure("eye_word_clocks", bench.eye_words());
    figure("train_ctle_code", outcome.ctle_code);
    figure("train_phase", outcome.setting);
    for (int code = 0; code < swetra::kCodes; ++code)
        figure("eye_run_code" + std::to_string(code), outcome.runs[code]);
    figure("eye_timeout", outcome.eye_timeout);
    figure("setting_jumps", bench.setting_jumps());

    // Errors over a clean run after done, counted from done by the checker
    long errors = -1;
    if (cold.done) {
        bench.run_words(kCleanWords);
        errors = bench.read(kErrors);
    }

    // Idle line, then wake with the retained codes
    Training woken;
    if (cold.done) {
        bench.set_sending(false);
        bench.run_words(kIdleWords);
        bench.set_sending(true);
        woken = wake(bench, kWakeTimeout + kMarginWords);
    }
    if (woken.done) figure("wake_word_clocks", woken.word_clocks);
    else std::printf("wake_word_clocks = inf\n");
    figure("wake_done", woken.done);

    bench.run_reference_cycles(32);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("trim_" + slicer_name(s), long(bench.read(kTrimFirst + s)));
    figure("ctle_code", long(bench.read(kCtleCode)));

    std::uint32_t status = bench.read(kStatus);
    std::uint32_t range = bench.read(kRangeFlags);
    std::uint32_t ends = bench.read(kEndFlags);
    figure("done", (status & kDoneBit) != 0);
    figure("timeout", (status & kTimeoutBit) != 0);
    figure("clock_lost", (status & kClockLostBit) != 0);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("range_" + slicer_name(s), (range >> s) & 1);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("end_" + slicer_name(s), (ends >> s) & 1);
    if (errors >= 0) figure("errors_after_done", errors);
    else std::printf("errors_after_done = inf\n");
    return 0;
}

// Offset calibration alone, with the codes that it leaves
int calibrate_mode(const Setup& setup) {
    Bench bench(setup.parameters, setup.channel, setup.step_s);

    // Zero the outer threshold, which calibration adds only after its last vote, and the
    // eye search's probe, which it adds from the first word of the search, so the codes on
    // the trim bus as the step ends are the calibrated ones
    bench.write(kOuter, 0);
    bench.write(kEye, kEyeSearchBit);
    bench.write(kCtleCode, int(setup.parameters.get("ctle_code")));
    if (!bench.settle_writes()) throw std::runtime_error("register writes never reached the word clock");
    if (bench.read(kOuter) != 0) throw std::runtime_error("outer threshold reads back nonzero");
    if ((bench.read(kEye) >> kProbeShift) & 7) throw std::runtime_error("eye search probe reads back nonzero");

    // Train until the calibration step ends, to lock or to its time-out
    long start = bench.word_clocks();
    bench.write(kCommand, kTrain);
    bool started = false;
    bench.run_words(kCalTimeout + kMarginWords, [&] {
        started = started || bench.top().step == kCalStep;
        return started && bench.top().step != kCalStep;
    });
    bool ended = started && bench.top().step == kEyeStep;
    auto words = bench.trims();
    if (ended) figure("cal_word_clocks", bench.word_clocks() - start);
    else std::printf("cal_word_clocks = inf\n");
    figure("cal_done", ended);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("cal_trim_" + slicer_name(s), words[s]);

    // Thresholds of the model's slicers at those codes, its prediction of the residuals
    swetra::Slicers model(setup.parameters);
    model.set_trims(words);
    for (int s = 0; s < swetra::kSlicers; ++s)
        std::printf("model_threshold_%s = %.6f\n", slicer_name(s).c_str(), model.threshold_mv(s));

    bench.run_reference_cycles(32);
    std::uint32_t status = bench.read(kStatus);
    std::uint32_t range = bench.read(kRangeFlags);
    figure("timeout", (status & kTimeoutBit) != 0);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("range_" + slicer_name(s), (range >> s) & 1);
    return 0;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "--fixed-phase") {
            options.fixed_phase = true;
            continue;
        }
        if (i + 1 >= argc) throw std::invalid_argument("option " + key + " needs a value");
        std::string value = argv[++i];
        if (key == "--params") options.params = value;
        else if (key == "--channel") options.channel = value;
        else if (key == "--mode") options.mode = value;
        else if (key == "--trace") options.trace = value;
        else throw std::invalid_argument("unknown option " + key);
    }
    if (options.params.empty() || options.channel.empty())
        throw std::invalid_argument("--params and --channel are both needed");
    if (options.mode != "cases" && options.mode != "train" && options.mode != "calibrate")
        throw std::invalid_argument("--mode must be cases, train or calibrate");
    if (!options.trace.empty() && options.mode != "train")
        throw std::invalid_argument("--trace goes with --mode train");
    if (options.fixed_phase && options.mode != "train")
        throw std::invalid_argument("--fixed-phase goes with --mode train");
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse(argc, argv);
        Setup setup;
        setup.parameters = swetra::Parameters::load(options.params);
        setup.channel = swetra::read_impulse(options.channel, &setup.step_s);
        if (setup.channel.empty()) throw std::invalid_argument("channel " + options.channel + " is empty");

        // Failed cases are a figure of the run, so only a bench error gives a nonzero exit
        if (options.mode == "cases") {
            Cases(setup).run();
            return 0;
        }
        if (options.mode == "calibrate") return calibrate_mode(setup);
        return train_mode(setup, options.trace, options.fixed_phase);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
}
