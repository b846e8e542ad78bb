// Swetra receiver model
#include "swetra_model.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace swetra {

namespace {

constexpr const char* kRoot = "swetra_rx";
constexpr double kPi = 3.14159265358979323846;
constexpr double kLineOhm = 100.0;
constexpr const char* kLevelNames[kLevels] = {"lo", "mid", "hi"};

// Longest pulse-response grid, in samples
constexpr long long kMaxGrid = 1LL << 26;

// Settling allowance after the channel, in slowest time constants
constexpr double kSettleTimeConstants = 30.0;

// Taps below this share of the largest are dropped. The settled tail otherwise decays
// into subnormal numbers, which multiply about a hundred times slower.
constexpr double kNegligibleTap = 1e-12;

std::runtime_error failure(const std::string& text) { return std::runtime_error(text); }
std::invalid_argument garbled(const std::string& text) { return std::invalid_argument(text); }

// Tree and file readers

bool valid_name(const std::string& name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    return std::all_of(name.begin(), name.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

bool read_number(const std::string& token, double* value) {
    if (token.empty())
        return false;
    char* end = nullptr;
    *value = std::strtod(token.c_str(), &end);
    return end == token.c_str() + token.size() && std::isfinite(*value);
}

class TreeReader {
public:
    explicit TreeReader(const std::string& text) : text_(text) {}

    void skip_space() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool done() {
        skip_space();
        return at_ == text_.size();
    }

    char peek() {
        skip_space();
        if (at_ == text_.size())
            throw garbled("parameter tree ends early");
        return text_[at_];
    }

    void expect(char wanted) {
        if (peek() != wanted)
            throw garbled(std::string("parameter tree: expected '") + wanted + "' at offset "
                          + std::to_string(at_));
        ++at_;
    }

    std::string word() {
        skip_space();
        std::size_t start = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_]))
               && text_[at_] != '(' && text_[at_] != ')')
            ++at_;
        if (at_ == start)
            throw garbled("parameter tree: expected a name or number at offset "
                          + std::to_string(start));
        return text_.substr(start, at_ - start);
    }

private:
    const std::string& text_;
    std::size_t at_ = 0;
};

std::string slurp(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw failure("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// Names that the model reads

std::string code_name(const char* stem, int code) { return stem + std::to_string(code); }

std::string slicer_name(const char* stem, int slicer) {
    return stem + std::to_string(slicer / kLevels) + kLevelNames[slicer % kLevels];
}

const std::set<std::string>& known_names() {
    static const std::set<std::string> names = [] {
        std::set<std::string> all = {
            "ui_ps", "edge_ps", "rterm_ohm", "cpad_ff", "ctle_vsat_mv", "ctle_knee", "cal_gain",
            "kick_mv", "noise_mv", "seed", "clk_insertion_ps", "aperture_ps", "ck_phase_ps",
            "ctle_code", "cal", "sample_gain", "trim_gain_low_mv", "trim_gain_low",
            "trim_gain_high_mv", "trim_gain_high", "pi_setting"};
        for (int weight = 0; weight < kWeights; ++weight)
            all.insert(code_name("pi_delay_ps_w", weight));
        for (int code = 0; code < kCodes; ++code)
            for (const char* stem : {"ctle_gain_", "ctle_zero_ghz_", "ctle_pole1_ghz_",
                                     "ctle_pole2_ghz_"})
                all.insert(code_name(stem, code));
        for (int word = 0; word < kTrimWords; ++word)
            all.insert(code_name("trim_mv_w", word));
        for (int slicer = 0; slicer < kSlicers; ++slicer) {
            all.insert(slicer_name("offset_mv_b", slicer));
            all.insert(slicer_name("trim_b", slicer));
        }
        return all;
    }();
    return names;
}

// Checked figures

double positive(const Parameters& parameters, const std::string& name) {
    double value = parameters.get(name);
    if (!(value > 0))
        throw garbled(name + " must be positive, got " + std::to_string(value));
    return value;
}

double non_negative(const Parameters& parameters, const std::string& name) {
    double value = parameters.get(name);
    if (value < 0)
        throw garbled(name + " must not be negative, got " + std::to_string(value));
    return value;
}

long long whole(double value, const std::string& name, double low, double high) {
    if (value != std::floor(value) || value < low || value > high)
        throw garbled(name + " must be an integer from " + std::to_string(low) + " to "
                      + std::to_string(high) + ", got " + std::to_string(value));
    return static_cast<long long>(value);
}

void check_code(int code) {
    if (code < 0 || code >= kCodes)
        throw garbled("CTLE code " + std::to_string(code) + " is outside 0..7");
}

void check_setting(int setting) {
    if (setting < 0 || setting >= kSettings)
        throw garbled("interpolator setting " + std::to_string(setting) + " is outside 0..63");
}

long long whole_periods(long long setting) {
    return (setting >= 0 ? setting : setting - (kSettings - 1)) / kSettings;
}

// Small dense matrices

using Matrix = std::vector<double>;

Matrix multiply(const Matrix& a, const Matrix& b, int size) {
    Matrix product(size * size, 0.0);
    for (int row = 0; row < size; ++row)
        for (int inner = 0; inner < size; ++inner)
            for (int column = 0; column < size; ++column)
                product[row * size + column] += a[row * size + inner] * b[inner * size + column];
    return product;
}

// Exponential by scaling and squaring with a Taylor series
Matrix exponential(Matrix matrix, int size) {
    double norm = 0.0;
    for (int row = 0; row < size; ++row) {
        double sum = 0.0;
        for (int column = 0; column < size; ++column)
            sum += std::abs(matrix[row * size + column]);
        norm = std::max(norm, sum);
    }
    int squarings = norm > 0.5 ? static_cast<int>(std::ceil(std::log2(norm / 0.5))) : 0;
    double scale = std::ldexp(1.0, -squarings);
    for (double& entry : matrix)
        entry *= scale;

    // sum the series
    Matrix result(size * size, 0.0);
    Matrix term(size * size, 0.0);
    for (int index = 0; index < size; ++index)
        result[index * size + index] = term[index * size + index] = 1.0;
    for (int order = 1; order <= 20; ++order) {
        term = multiply(term, matrix, size);
        for (double& entry : term)
            entry /= order;
        for (int index = 0; index < size * size; ++index)
            result[index] += term[index];
    }

    // square back
    for (int step = 0; step < squarings; ++step)
        result = multiply(result, result, size);
    return result;
}

}  // namespace

// Parameters

Parameters Parameters::parse(const std::string& tree) {
    TreeReader reader(tree);
    reader.expect('(');
    std::string root = reader.word();
    if (root != kRoot)
        throw garbled("parameter tree root is '" + root + "', not '" + kRoot + "'");

    Parameters parameters;
    while (reader.peek() != ')') {
        reader.expect('(');
        std::string name = reader.word();
        if (!valid_name(name))
            throw garbled("parameter tree: '" + name + "' is not a parameter name");
        std::string token = reader.word();
        double value = 0.0;
        if (!read_number(token, &value))
            throw garbled("parameter " + name + ": '" + token + "' is not a finite number");
        reader.expect(')');
        if (!parameters.values_.emplace(name, value).second)
            throw garbled("parameter " + name + " is given twice");
    }
    reader.expect(')');
    if (!reader.done())
        throw garbled("parameter tree: text after the closing parenthesis");
    return parameters;
}

Parameters Parameters::load(const std::string& path) {
    try {
        return parse(slurp(path));
    } catch (const std::invalid_argument& error) {
        throw garbled(path + ": " + error.what());
    }
}

bool Parameters::has(const std::string& name) const { return values_.count(name) != 0; }

double Parameters::get(const std::string& name) const {
    auto found = values_.find(name);
    if (found == values_.end())
        throw garbled("missing parameter " + name);
    return found->second;
}

double Parameters::get(const std::string& name, double fallback) const {
    auto found = values_.find(name);
    return found == values_.end() ? fallback : found->second;
}

void Parameters::set(const std::string& name, double value) {
    if (!valid_name(name))
        throw garbled("'" + name + "' is not a parameter name");
    if (!std::isfinite(value))
        throw garbled("parameter " + name + " must be finite");
    values_[name] = value;
}

std::string Parameters::tree() const {
    std::ostringstream text;
    text << std::setprecision(17) << '(' << kRoot;
    for (const auto& [name, value] : values_)
        text << " (" << name << ' ' << value << ')';
    text << ')';
    return text.str();
}

std::vector<std::string> Parameters::names() const {
    std::vector<std::string> all;
    for (const auto& entry : values_)
        all.push_back(entry.first);
    return all;
}

// Impulse file

std::vector<double> read_impulse(const std::string& path, double* step_s) {
    if (step_s == nullptr)
        throw garbled("read_impulse needs somewhere to put the step");
    std::istringstream text(slurp(path));

    // header line
    std::string line;
    std::getline(text, line);
    std::istringstream header(line);
    std::string mark, key, token, extra;
    header >> mark >> key >> token;
    double step = 0.0;
    if (mark != "#" || key != "step_s" || (header >> extra) || !read_number(token, &step)
        || !(step > 0))
        throw garbled(path + ": first line must be '# step_s <seconds>' with a positive step");

    // one sample a line
    std::vector<double> samples;
    for (int number = 2; std::getline(text, line); ++number) {
        std::istringstream fields(line);
        if (!(fields >> token))
            continue;
        double value = 0.0;
        if (!read_number(token, &value) || (fields >> extra))
            throw garbled(path + ":" + std::to_string(number) + ": '" + line + "' is not one number");
        samples.push_back(value);
    }
    if (samples.empty())
        throw garbled(path + " holds no samples");
    *step_s = step;
    return samples;
}

// Shared parts

void check_names(const Parameters& parameters) {
    for (const std::string& name : parameters.names())
        if (!known_names().count(name))
            throw garbled("unknown parameter " + name);
}

Controls read_controls(const Parameters& parameters) {
    Controls controls;
    controls.cal = whole(parameters.get("cal", 0.0), "cal", 0, 1) == 1;
    controls.ctle_code = static_cast<int>(
        whole(parameters.get("ctle_code", 0.0), "ctle_code", 0, kCodes - 1));
    controls.phase = static_cast<int>(
        whole(parameters.get("pi_setting", 0.0), "pi_setting", 0, kSettings - 1));
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        std::string name = slicer_name("trim_b", slicer);
        controls.trim[slicer] = static_cast<int>(
            whole(parameters.get(name, 0.0), name, 0, kTrimWords - 1));
    }
    return controls;
}

double first_sample_ps(const Parameters& parameters) {
    return parameters.get("ck_phase_ps") + parameters.get("clk_insertion_ps")
           + parameters.get("aperture_ps");
}

// Phase interpolator

PhaseInterpolator::PhaseInterpolator(const Parameters& parameters)
    : ui_ps_(positive(parameters, "ui_ps")) {
    for (int weight = 0; weight < kWeights; ++weight)
        delay_ps_[weight] = parameters.get(code_name("pi_delay_ps_w", weight));

    // check that the delays rise through the quadrant and into the next one
    for (int weight = 1; weight < kWeights; ++weight)
        if (!(delay_ps_[weight] > delay_ps_[weight - 1]))
            throw garbled(code_name("pi_delay_ps_w", weight) + " must exceed "
                          + code_name("pi_delay_ps_w", weight - 1) + ", got "
                          + std::to_string(delay_ps_[weight]) + " ps after "
                          + std::to_string(delay_ps_[weight - 1]) + " ps");
    double span = delay_ps_[kWeights - 1] - delay_ps_[0];
    if (!(span < ui_ps_))
        throw garbled("the interpolator's weights span " + std::to_string(span)
                      + " ps, so the step into the next quadrant would not move forward");
}

double PhaseInterpolator::shift_ps(long long setting) const {
    long long periods = whole_periods(setting);
    long long within = setting - periods * kSettings;
    long long quadrants = periods * kQuadrants + within / kWeights;
    return quadrants * ui_ps_ + delay_ps_[within % kWeights] - delay_ps_[0];
}

// Front end

FrontEnd::FrontEnd(const Parameters& parameters, int ctle_code, bool cal, double step_s) {
    if (!(step_s > 0) || !std::isfinite(step_s))
        throw garbled("sample step must be positive");
    check_code(ctle_code);

    // termination pole, absent without a pad capacitance
    double rterm = positive(parameters, "rterm_ohm");
    double cpad = 1e-15 * non_negative(parameters, "cpad_ff");
    double term_gain = 2 * rterm / (rterm + kLineOhm);
    bool pad_pole = cpad > 0;
    double term_corner = pad_pole ? (rterm + kLineOhm) / (kLineOhm * rterm * cpad) : 0.0;

    // state equations x' = A x + B u and y = C x + D u
    std::array<double, 9> a{};
    std::array<double, 3> b{};
    std::array<double, 3> c{};
    auto add_input = [&](int row, int source, double weight) {
        if (source < 0)
            b[row] += weight;
        else
            a[row * 3 + source] += weight;
    };
    int pad_state = -1;
    if (pad_pole) {
        pad_state = order_++;
        a[pad_state * 3 + pad_state] = -term_corner;
        add_input(pad_state, -1, term_corner);
        slowest_s_ = 1 / term_corner;
    }

    if (cal) {
        // cal path, the leakage of the terminated pad signal
        double cal_gain = parameters.get("cal_gain");
        dc_gain_ = term_gain * cal_gain;
        if (pad_pole)
            c[pad_state] = dc_gain_;
        else
            feedthrough_ = dc_gain_;
    } else {
        double gain = parameters.get(code_name("ctle_gain_", ctle_code));
        if (gain == 0)
            throw garbled(code_name("ctle_gain_", ctle_code) + " is zero");
        double zero = 2e9 * kPi * positive(parameters, code_name("ctle_zero_ghz_", ctle_code));
        double pole1 = 2e9 * kPi * positive(parameters, code_name("ctle_pole1_ghz_", ctle_code));
        double pole2 = 2e9 * kPi * positive(parameters, code_name("ctle_pole2_ghz_", ctle_code));

        // first pole, then zero and second pole as x2' = pole2 (x1 + x1'/zero - x2)
        int first = order_++;
        int second = order_++;
        a[first * 3 + first] = -pole1;
        add_input(first, pad_state, pole1);
        a[second * 3 + second] = -pole2;
        a[second * 3 + first] += pole2 * (1 - pole1 / zero);
        add_input(second, pad_state, pole2 * pole1 / zero);
        dc_gain_ = term_gain * gain;
        c[second] = dc_gain_;
        slowest_s_ = std::max({slowest_s_, 1 / pole1, 1 / pole2});
    }

    // discretise step-invariant, exp([[A, B], [0, 0]] T) = [[Phi, Gamma], [0, 1]]
    int size = order_ + 1;
    Matrix augmented(size * size, 0.0);
    for (int row = 0; row < order_; ++row) {
        for (int column = 0; column < order_; ++column)
            augmented[row * size + column] = a[row * 3 + column] * step_s;
        augmented[row * size + order_] = b[row] * step_s;
    }
    Matrix discrete = exponential(augmented, size);
    for (int row = 0; row < order_; ++row) {
        for (int column = 0; column < order_; ++column)
            transition_[row * 3 + column] = discrete[row * size + column];
        input_[row] = discrete[row * size + order_];
        output_[row] = c[row];
    }
}

double FrontEnd::step(double pad) {
    double out = feedthrough_ * pad;
    for (int row = 0; row < order_; ++row)
        out += output_[row] * state_[row];

    std::array<double, 3> next{};
    for (int row = 0; row < order_; ++row) {
        next[row] = input_[row] * pad;
        for (int column = 0; column < order_; ++column)
            next[row] += transition_[row * 3 + column] * state_[column];
    }
    state_ = next;
    return out;
}

// Compression

Compression::Compression(const Parameters& parameters)
    : saturation_mv_(positive(parameters, "ctle_vsat_mv")),
      knee_(positive(parameters, "ctle_knee")) {}

double Compression::operator()(double mv) const {
    double ratio = std::abs(mv) / saturation_mv_;
    double power = 2 * knee_;

    // Beyond vsat take the reciprocal ratio, whose power cannot overflow
    if (ratio <= 1)
        return mv * std::pow(1 + std::pow(ratio, power), -1 / power);
    return std::copysign(saturation_mv_, mv) * std::pow(1 + std::pow(1 / ratio, power), -1 / power);
}

// Trim transfer

namespace {

constexpr int kTrimBits = 7;
constexpr int kMagnitudes = 1 << kTrimBits;

// The current map is fitted and inverted up to this share past the end word's move
constexpr double kMapReach = 1.25;

// Current of a threshold move, both over the end word's move: y + p y^2 + q y^3
struct CurrentMap {
    double p = 0.0;
    double q = 0.0;

    double current(double move) const { return move * (1.0 + move * (p + q * move)); }
    double slope(double move) const { return 1.0 + move * (2.0 * p + 3.0 * q * move); }

    // Bisection, since the map rises over [0, kMapReach]
    double move(double current) const {
        double low = 0.0;
        double high = kMapReach;
        for (int step = 0; step < 64; ++step) {
            double middle = 0.5 * (low + high);
            (this->current(middle) < current ? low : high) = middle;
        }
        return 0.5 * (low + high);
    }
};

std::string side_name(int sign) { return sign ? "positive" : "negative"; }

// Thresholds of one sign by magnitude, from that sign's measured words
std::array<double, kMagnitudes> side_transfer(const std::map<int, double>& measured, int sign) {
    // zero, each bit alone and each run of ones from bit 0
    std::vector<int> needed = {0};
    for (int bit = 0; bit < kTrimBits; ++bit) {
        needed.push_back(1 << bit);
        needed.push_back((2 << bit) - 1);
    }
    for (int magnitude : needed)
        if (!measured.count(magnitude))
            throw garbled("trim transfer lacks word " + std::to_string(128 * sign + magnitude)
                          + " (trim_mv_w" + std::to_string(128 * sign + magnitude) + ")");

    // moves from magnitude 0, over the end word's move, so a swapped sign still fits
    double zero = measured.at(0);
    double reach = measured.at(kMagnitudes - 1) - zero;
    if (reach == 0)
        throw garbled("the " + side_name(sign) + " trim words do not move the threshold");
    std::map<int, double> move;
    for (const auto& [magnitude, mv] : measured)
        move[magnitude] = (mv - zero) / reach;
    std::array<double, kTrimBits> bit_move{};
    for (int bit = 0; bit < kTrimBits; ++bit) {
        bit_move[bit] = move.at(1 << bit);
        if (!(bit_move[bit] > 0))
            throw garbled("trim word " + std::to_string(128 * sign + (1 << bit))
                          + " moves the threshold against the end word");
    }

    // least squares for p and q: each run of ones carries the current of its bits
    double aa = 0, ab = 0, bb = 0, ar = 0, br = 0;
    for (int bits = 2; bits <= kTrimBits; ++bits) {
        double ones = move.at((1 << bits) - 1);
        double a = ones * ones;
        double b = a * ones;
        double r = -ones;
        for (int bit = 0; bit < bits; ++bit) {
            double y = bit_move[bit];
            a -= y * y;
            b -= y * y * y;
            r += y;
        }
        aa += a * a;
        ab += a * b;
        bb += b * b;
        ar += a * r;
        br += b * r;
    }
    double determinant = aa * bb - ab * ab;
    if (!(determinant > 1e-12 * aa * bb))
        throw garbled("the " + side_name(sign) + " runs of ones do not fix the trim's current map");
    CurrentMap map{(ar * bb - ab * br) / determinant, (aa * br - ab * ar) / determinant};

    // the map must rise over the reach, where its slope is lowest at an end or the vertex
    std::vector<double> checked = {0.0, kMapReach};
    if (map.q != 0 && -map.p / (3 * map.q) > 0 && -map.p / (3 * map.q) < kMapReach)
        checked.push_back(-map.p / (3 * map.q));
    double full = 0.0;
    for (double y : bit_move)
        full += map.current(y);
    bool rising = std::all_of(checked.begin(), checked.end(),
                              [&](double y) { return map.slope(y) > 0; });
    if (!rising || map.current(kMapReach) <= full)
        throw garbled("the " + side_name(sign) + " trim words give a current map that "
                      "turns back within the trim's reach");

    // superpose the bit currents, then add the measured words' remainder
    std::array<double, kMagnitudes> moved{};
    for (int magnitude = 0; magnitude < kMagnitudes; ++magnitude) {
        double current = 0.0;
        for (int bit = 0; bit < kTrimBits; ++bit)
            if (magnitude >> bit & 1)
                current += map.current(bit_move[bit]);
        moved[magnitude] = map.move(current);
    }
    std::vector<std::pair<int, double>> remainder;
    for (const auto& [magnitude, value] : move)
        remainder.emplace_back(magnitude, value - moved[magnitude]);
    std::array<double, kMagnitudes> thresholds{};
    for (std::size_t index = 0; index + 1 < remainder.size(); ++index) {
        auto [low, low_left] = remainder[index];
        auto [high, high_left] = remainder[index + 1];
        for (int magnitude = low; magnitude <= high; ++magnitude) {
            double left = low_left + (high_left - low_left) * (magnitude - low) / (high - low);
            thresholds[magnitude] = zero + reach * (moved[magnitude] + left);
        }
    }
    return thresholds;
}

}  // namespace

TrimTransfer::TrimTransfer(const Parameters& parameters) {
    std::array<std::map<int, double>, 2> measured;
    for (int word = 0; word < kTrimWords; ++word) {
        std::string name = code_name("trim_mv_w", word);
        if (parameters.has(name))
            measured[word / kMagnitudes][word % kMagnitudes] = parameters.get(name);
    }
    for (int sign = 0; sign < 2; ++sign) {
        auto side = side_transfer(measured[sign], sign);
        std::copy(side.begin(), side.end(), nominal_mv_.begin() + kMagnitudes * sign);
    }

    // quadratic gain through (low, low gain), (0, 1) and (high, high gain)
    low_mv_ = parameters.get("trim_gain_low_mv");
    high_mv_ = parameters.get("trim_gain_high_mv");
    double low_gain = positive(parameters, "trim_gain_low");
    double high_gain = positive(parameters, "trim_gain_high");
    if (!(low_mv_ < 0 && high_mv_ > 0))
        throw garbled("trim_gain_low_mv must be negative and trim_gain_high_mv positive");
    double determinant = low_mv_ * high_mv_ * (high_mv_ - low_mv_);
    linear_ = ((low_gain - 1) * high_mv_ * high_mv_ - (high_gain - 1) * low_mv_ * low_mv_)
              / determinant;
    quadratic_ = (low_mv_ * (high_gain - 1) - high_mv_ * (low_gain - 1)) / determinant;
    for (double offset : {low_mv_, 0.0, high_mv_})
        if (!(gain(offset) > 0))
            throw garbled("trim gain is not positive at an offset of " + std::to_string(offset)
                          + " mV");
}

double TrimTransfer::nominal_mv(int word) const {
    if (word < 0 || word >= kTrimWords)
        throw garbled("trim word " + std::to_string(word) + " is outside 0..255");
    return nominal_mv_[word];
}

double TrimTransfer::gain(double offset_mv) const {
    double offset = std::clamp(offset_mv, low_mv_, high_mv_);
    return 1.0 + offset * (linear_ + quadratic_ * offset);
}

double TrimTransfer::threshold_mv(int word, double offset_mv) const {
    return offset_mv + gain(offset_mv) * nominal_mv(word);
}

// Slicers

Slicers::Slicers(const Parameters& parameters)
    : transfer_(parameters),
      kick_mv_(parameters.get("kick_mv")),
      noise_mv_(non_negative(parameters, "noise_mv")),
      sample_gain_(parameters.has("sample_gain") ? positive(parameters, "sample_gain") : 1.0),
      random_(static_cast<std::uint64_t>(
          whole(parameters.get("seed", 0.0), "seed", 0, 9007199254740992.0))) {
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        offset_mv_[slicer] = parameters.get(slicer_name("offset_mv_b", slicer), 0.0);
        gain_[slicer] = transfer_.gain(offset_mv_[slicer]);
    }
}

void Slicers::set_trims(const std::array<int, kSlicers>& trim) {
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        if (trim[slicer] < 0 || trim[slicer] >= kTrimWords)
            throw garbled("trim word " + std::to_string(trim[slicer]) + " of slicer "
                          + std::to_string(slicer) + " is outside 0..255");
    trim_ = trim;
}

// The evaluating bank draws charge from the CTLE output as its window opens, so the
// data input at the sampling instant is this share of the waveform. With cal asserted
// the shorted outputs leave no dip, and the input is taken as it is.
double Slicers::sampled_mv(double waveform_mv) const { return sample_gain_ * waveform_mv; }

double Slicers::threshold_mv(int slicer) const {
    return offset_mv_[slicer] + gain_[slicer] * transfer_.nominal_mv(trim_[slicer]);
}

Slicers::Decision Slicers::decide(int bank, double slicer_input_mv) {
    if (bank < 0 || bank >= kBanks)
        throw garbled("bank " + std::to_string(bank) + " is outside 0..3");
    double input = slicer_input_mv + next_kick_mv_;
    std::array<bool, kLevels> above{};
    for (int level = 0; level < kLevels; ++level) {
        double noise = noise_mv_ * gaussian();
        above[level] = input + noise > threshold_mv(kLevels * bank + level);
    }
    Decision decision{above[0], above[1], above[2]};

    // kick on the next bank's sample
    next_kick_mv_ = kick_mv_ * (decision.ones() - 1.5) / 1.5;
    return decision;
}

// Box-Muller on the raw engine output, so that a seed gives the same noise with any library
double Slicers::gaussian() {
    double first = (double(random_() >> 11) + 0.5) * 0x1.0p-53;
    double second = (double(random_() >> 11) + 0.5) * 0x1.0p-53;
    return std::sqrt(-2 * std::log(first)) * std::cos(2 * kPi * second);
}

// Lane

namespace {

// Whole periods that the setting may wander from where the lane started, either way.
// Each period forward makes every sample take a symbol four UI later, so the lane's
// latency keeps that many periods of symbols in hand.
constexpr int kReservePeriods = 16;

}  // namespace

struct Lane::State {
    explicit State(const Parameters& parameters)
        : compression(parameters), slicers(parameters), interpolator(parameters) {}

    const std::vector<double>& taps(int set, int setting);

    Compression compression;
    Slicers slicers;
    PhaseInterpolator interpolator;

    // Slicer-input pulse of every code and of cal on the grid, last entry the cal path
    std::array<std::vector<double>, kCodes + 1> pulse;
    std::array<double, kCodes + 1> negligible{};
    double grid_start = 0.0;
    double step = 0.0;
    double ui = 0.0;
    double first_sample = 0.0;
    int first_tap = 0;
    int last_tap = 0;

    // Pulse sampled at the instants of each set and setting, filled on first use
    std::array<std::array<std::vector<double>, kSettings>, kCodes + 1> sampled;
    std::array<std::array<bool, kSettings>, kCodes + 1> ready{};

    int latency = 0;
    std::vector<int> history;
    long long calls = 0;
    bool started = false;
    long long setting = 0;  // counted on past a wrap
    std::array<double, kSymbolsPerCycle> samples{};
};

const std::vector<double>& Lane::State::taps(int set, int setting) {
    std::vector<double>& taps = sampled[set][setting];
    if (ready[set][setting])
        return taps;
    const std::vector<double>& wave = pulse[set];
    const long long last = static_cast<long long>(wave.size()) - 1;
    const double shift = 1e-12 * interpolator.shift_ps(setting);

    // sample the pulse, zero before the grid and past its end
    for (int tap = first_tap; tap <= last_tap; ++tap) {
        double position = (first_sample + shift + tap * ui - grid_start) / step;
        if (position > last)
            break;
        double value = 0.0;
        if (position >= 0) {
            long long index = std::min<long long>(static_cast<long long>(position), last - 1);
            double fraction = position - index;
            value = wave[index] + fraction * (wave[index + 1] - wave[index]);
        }
        taps.push_back(std::fabs(value) < negligible[set] ? 0.0 : value);
    }

    // drop the trailing zeros
    while (!taps.empty() && taps.back() == 0.0)
        taps.pop_back();
    ready[set][setting] = true;
    return taps;
}

namespace {

// Far-end symbol of unit level, 50 % points at 0 and one UI
double symbol_shape(double time, double ui, double edge) {
    auto ramp = [edge](double t) {
        if (edge <= 0)
            return t >= 0 ? 1.0 : 0.0;
        return std::clamp(t / edge + 0.5, 0.0, 1.0);
    };
    return ramp(time) - ramp(time - ui);
}

}  // namespace

Lane::Lane(const Parameters& parameters, const std::vector<double>& channel, double step_s) {
    check_names(parameters);
    if (channel.empty())
        throw garbled("channel impulse response is empty");
    for (double value : channel)
        if (!std::isfinite(value))
            throw garbled("channel impulse response holds a non-finite sample");
    double ui = 1e-12 * positive(parameters, "ui_ps");
    double edge = 1e-12 * non_negative(parameters, "edge_ps");
    if (!(step_s > 0) || step_s > ui / 8)
        throw garbled("channel step must be positive and at most UI/8");
    if (edge >= ui)
        throw garbled("edge_ps must be shorter than the UI");
    double first_sample = 1e-12 * first_sample_ps(parameters);
    state_ = std::make_unique<State>(parameters);
    State& state = *state_;

    std::vector<FrontEnd> front_ends;
    for (int code = 0; code <= kCodes; ++code)
        front_ends.emplace_back(parameters, std::min(code, kCodes - 1), code == kCodes, step_s);
    double slowest = 0.0;
    for (const FrontEnd& front_end : front_ends)
        slowest = std::max(slowest, front_end.slowest_time_constant_s());

    // Pad-level pulse of one +1 symbol, on a grid that starts before its first edge
    long long first_index = static_cast<long long>(std::floor(-0.5 * edge / step_s)) - 1;
    long long pulse_samples = static_cast<long long>(std::ceil((ui + edge) / step_s)) + 3;
    long long grid = pulse_samples + static_cast<long long>(channel.size())
                     + static_cast<long long>(std::ceil(kSettleTimeConstants * slowest / step_s))
                     + 2;
    if (grid > kMaxGrid)
        throw garbled("pulse response would need " + std::to_string(grid) + " samples");
    std::vector<double> pad(grid, 0.0);
    for (long long source = 0; source < pulse_samples; ++source) {
        double level = kLevelMv * symbol_shape((first_index + source) * step_s, ui, edge);
        if (level == 0)
            continue;
        long long reach = std::min<long long>(channel.size(), grid - source);
        for (long long delay = 0; delay < reach; ++delay)
            pad[source + delay] += level * channel[delay];
    }

    // Slicer-input pulse for every code and for cal, and where the earliest one starts
    long long earliest = grid;
    for (int set = 0; set <= kCodes; ++set) {
        std::vector<double>& response = state.pulse[set];
        response.resize(grid);
        double largest = 0.0;
        for (long long index = 0; index < grid; ++index) {
            response[index] = front_ends[set].step(pad[index]);
            largest = std::max(largest, std::fabs(response[index]));
        }
        state.negligible[set] = kNegligibleTap * largest;
        for (long long index = 0; index < earliest && largest > 0; ++index)
            if (std::fabs(response[index]) >= state.negligible[set]) {
                earliest = index;
                break;
            }
    }
    if (earliest == grid)
        throw garbled("pulse response is zero at every sampling instant");

    // A tap is zero unless its instant lies past the grid point before the earliest start.
    // The interpolator's shift of under a period brings up to four taps forward, and one
    // more is kept against rounding.
    state.grid_start = first_index * step_s;
    state.step = step_s;
    state.ui = ui;
    state.first_sample = first_sample;
    double before = state.grid_start + (earliest - 1) * step_s;
    state.first_tap = static_cast<int>(std::floor((before - first_sample) / ui)) - kQuadrants;
    state.last_tap = static_cast<int>(
        std::floor((state.grid_start + (grid - 1) * step_s - first_sample) / ui));

    // A sample m needs symbols up to m - first_tap, and four more for each period that the
    // setting runs ahead, all supplied when its word is returned
    int ahead = kReservePeriods * kQuadrants - state.first_tap;
    state.latency = ahead > 0 ? (ahead + kSymbolsPerCycle - 1) / kSymbolsPerCycle : 0;
    std::size_t span = static_cast<std::size_t>(std::max(0, state.last_tap)) + 1
                       + kReservePeriods * kQuadrants + kSymbolsPerCycle * (state.latency + 2);
    std::size_t ring = 1;
    while (ring < span)
        ring <<= 1;
    state.history.assign(ring, 0);
}

Lane::~Lane() = default;

std::uint16_t Lane::cycle(const std::array<int, kSymbolsPerCycle>& symbols,
                          const Controls& controls) {
    State& state = *state_;
    for (int symbol : symbols)
        if (symbol != 0 && symbol != 1 && symbol != -1 && symbol != 3 && symbol != -3)
            throw garbled("symbol " + std::to_string(symbol) + " is not -3, -1, 0, 1 or 3");
    check_code(controls.ctle_code);
    check_setting(controls.phase);

    // follow the interpolator one step at a time, counting on across the wrap
    long long setting = controls.phase;
    if (state.started) {
        long long current = state.setting - whole_periods(state.setting) * kSettings;
        long long move = (controls.phase - current + kSettings) % kSettings;
        if (move == kSettings - 1)
            move = -1;
        if (move > 1)
            throw garbled("interpolator setting jumps from " + std::to_string(current) + " to "
                          + std::to_string(controls.phase) + ", more than one step");
        setting = state.setting + move;
        if (std::llabs(whole_periods(setting)) > kReservePeriods)
            throw failure("interpolator setting has wrapped more than "
                          + std::to_string(kReservePeriods)
                          + " periods from where the lane started, past its reserve of symbols");
    }
    state.slicers.set_trims(controls.trim);
    state.setting = setting;
    state.started = true;

    // store this cycle's symbols
    const long long mask = static_cast<long long>(state.history.size()) - 1;
    long long newest = kSymbolsPerCycle * state.calls + kSymbolsPerCycle - 1;
    for (int index = 0; index < kSymbolsPerCycle; ++index)
        state.history[(kSymbolsPerCycle * state.calls + index) & mask] = symbols[index];
    long long word = state.calls - state.latency;
    ++state.calls;
    if (word < 0) {
        state.samples.fill(0.0);
        return 0;
    }

    // decide the word's eight samples in time order
    long long periods = whole_periods(state.setting);
    int within = static_cast<int>(state.setting - periods * kSettings);
    int set = controls.cal ? kCodes : controls.ctle_code;
    const std::vector<double>& taps = state.taps(set, within);
    std::uint16_t dout = 0;
    for (int index = 0; index < kSymbolsPerCycle; ++index) {
        long long sample = kSymbolsPerCycle * word + index;
        long long symbol = sample + kQuadrants * periods - state.first_tap;
        if (symbol > newest)
            throw std::logic_error("lane latency leaves a symbol unsupplied");
        double linear = 0.0;
        for (std::size_t tap = 0; tap < taps.size() && symbol >= 0; ++tap, --symbol)
            linear += taps[tap] * state.history[symbol & mask];
        state.samples[index] = linear;

        double input = controls.cal ? linear : state.slicers.sampled_mv(state.compression(linear));
        Slicers::Decision decision = state.slicers.decide(index % kBanks, input);
        dout |= static_cast<std::uint16_t>(decision.msb()) << (2 * index);
        dout |= static_cast<std::uint16_t>(decision.lsb()) << (2 * index + 1);
    }
    return dout;
}

int Lane::latency_cycles() const { return state_->latency; }

const std::array<double, kSymbolsPerCycle>& Lane::samples_mv() const { return state_->samples; }

}  // namespace swetra
