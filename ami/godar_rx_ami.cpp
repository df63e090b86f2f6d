// ============================================================================
// godar_rx_ami.cpp    GODAR receiver AMI model: CTLE, compression, slicers
// ============================================================================

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *ROOT_NAME   = "godar_rx";
const int   BOOST_TOP   = 15;
const int   DAC_CODES   = 128;
const int   SLOT        = 256;   // decisions of one phase per error slicer dwell
const int   SLOTS       = 10;    // four levels, then six eye positions
const int   BLANK       = 32;    // decisions left out after each move
const double PI         = 3.14159265358979323846;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Data file
// ----------------------------------------------------------------------------

struct Data {
    double step = 0.0;                     // s, tap spacing of the CTLE records
    int ctle_start = 0;                    // taps before time zero
    std::vector<std::vector<double>> ctle; // one record a boost code
    std::vector<double> dc_pad, dc_out;
    double dc_gain = 0.0;
    std::vector<double> dac_volts;
    int codes[2][4] = {{0, 0, 0, 0}, {0, 0, 0, 0}};
    std::vector<double> sampling_times, sampling_taps;
    double decision_delay = 0.0;
    double clock_skew = 0.0;
    double noise_rms = 0.0;
    std::vector<double> offsets;
};

std::vector<double> numbers(std::istringstream &line, const std::string &key, const std::string &where)
{
    std::vector<double> values;
    std::string word;
    while (line >> word) {
        char *end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
            throw Failure(where + ": '" + word + "' in " + key + " is not a number");
        values.push_back(value);
    }
    if (values.empty())
        throw Failure(where + ": " + key + " holds no value");
    return values;
}

double single(const std::vector<double> &values, const std::string &key, const std::string &where)
{
    if (values.size() != 1)
        throw Failure(where + ": " + key + " takes one value, got " + std::to_string(values.size()));
    return values[0];
}

Data read_data(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw Failure("cannot open data file '" + path + "'");
    Data data;
    data.ctle.resize(BOOST_TOP + 1);
    std::map<std::string, bool> seen;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        std::string where = path + " line " + std::to_string(number);
        std::size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream line(text);
        std::string key;
        if (!(line >> key))
            continue;
        if (key == "ctle") {
            std::string code_text;
            line >> code_text;
            char *end = nullptr;
            long code = std::strtol(code_text.c_str(), &end, 10);
            if (code_text.empty() || *end != '\0' || code < 0 || code > BOOST_TOP)
                throw Failure(where + ": ctle needs a boost code 0 to 15, got '" + code_text + "'");
            if (!data.ctle[code].empty())
                throw Failure(where + ": ctle " + code_text + " given twice");
            data.ctle[code] = numbers(line, key, where);
            continue;
        }
        if (seen[key])
            throw Failure(where + ": " + key + " given twice");
        seen[key] = true;
        std::vector<double> values = numbers(line, key, where);
        if (key == "step") data.step = single(values, key, where);
        else if (key == "ctle_start") data.ctle_start = (int)single(values, key, where);
        else if (key == "dc_pad") data.dc_pad = values;
        else if (key == "dc_out") data.dc_out = values;
        else if (key == "dc_gain") data.dc_gain = single(values, key, where);
        else if (key == "dac_volts") data.dac_volts = values;
        else if (key == "codes") {
            if (values.size() != 8)
                throw Failure(where + ": codes takes 8 values, got " + std::to_string(values.size()));
            for (int j = 0; j < 8; ++j) {
                if (values[j] < 0 || values[j] >= DAC_CODES || values[j] != std::floor(values[j]))
                    throw Failure(where + ": code " + std::to_string(values[j]) + " is not 0 to 127");
                data.codes[j / 4][j % 4] = (int)values[j];
            }
        }
        else if (key == "sampling_times") data.sampling_times = values;
        else if (key == "sampling_taps") data.sampling_taps = values;
        else if (key == "decision_delay") data.decision_delay = single(values, key, where);
        else if (key == "clock_skew") data.clock_skew = single(values, key, where);
        else if (key == "noise_rms") data.noise_rms = single(values, key, where);
        else if (key == "offsets") data.offsets = values;
        else throw Failure(where + ": unknown key '" + key + "'");
    }

    // completeness
    const char *required[] = {"step", "ctle_start", "dc_pad", "dc_out", "dc_gain", "dac_volts", "codes",
                              "sampling_times", "sampling_taps", "decision_delay", "clock_skew",
                              "noise_rms", "offsets"};
    for (const char *key : required)
        if (!seen[key])
            throw Failure(path + ": no " + key + " line");
    for (int code = 0; code <= BOOST_TOP; ++code)
        if (data.ctle[code].empty())
            throw Failure(path + ": no ctle record for boost code " + std::to_string(code));
    for (int code = 1; code <= BOOST_TOP; ++code)
        if (data.ctle[code].size() != data.ctle[0].size())
            throw Failure(path + ": ctle records differ in length");
    if (data.step <= 0)
        throw Failure(path + ": step must be positive");
    if (data.ctle_start < 0 || data.ctle_start >= (int)data.ctle[0].size())
        throw Failure(path + ": ctle_start outside the ctle record");
    if (data.dc_pad.size() != data.dc_out.size() || data.dc_pad.size() < 2)
        throw Failure(path + ": dc_pad and dc_out must hold the same number of points, at least two");
    for (std::size_t i = 1; i < data.dc_pad.size(); ++i)
        if (data.dc_pad[i] <= data.dc_pad[i - 1] || data.dc_out[i] <= data.dc_out[i - 1])
            throw Failure(path + ": DC curve not monotonic");
    if (data.dc_gain <= 0)
        throw Failure(path + ": dc_gain must be positive");
    if (data.dac_volts.size() != DAC_CODES)
        throw Failure(path + ": dac_volts takes 128 values");
    if (data.sampling_times.size() != data.sampling_taps.size())
        throw Failure(path + ": sampling_times and sampling_taps differ in length");
    if (data.offsets.size() != 8)
        throw Failure(path + ": offsets takes 8 values");
    if (data.noise_rms < 0)
        throw Failure(path + ": noise_rms must not be negative");
    return data;
}

// ----------------------------------------------------------------------------
// Parameter string
// ----------------------------------------------------------------------------

struct Parameters {
    int boost = -1;
    std::string data_file;
    double clock_phase = 0.0;   // s, first phase-0 slicer clock crossing
    bool noise = false;
    bool has_phase = false;
};

struct Reader {
    const std::string &text;
    std::size_t at = 0;

    void space() { while (at < text.size() && std::isspace((unsigned char)text[at])) ++at; }
    bool peek(char c) { space(); return at < text.size() && text[at] == c; }
    void expect(char c)
    {
        if (!peek(c))
            throw Failure(std::string("garbled parameter string: expected '") + c + "' at character "
                          + std::to_string(at) + " of \"" + text + "\"");
        ++at;
    }
    std::string token()
    {
        space();
        if (at < text.size() && text[at] == '"') {
            std::size_t close = text.find('"', at + 1);
            if (close == std::string::npos)
                throw Failure("garbled parameter string: unclosed quote in \"" + text + "\"");
            std::string value = text.substr(at + 1, close - at - 1);
            at = close + 1;
            return value;
        }
        std::size_t start = at;
        while (at < text.size() && !std::isspace((unsigned char)text[at]) && text[at] != '(' && text[at] != ')')
            ++at;
        if (at == start)
            throw Failure("garbled parameter string: expected a name or value at character "
                          + std::to_string(start) + " of \"" + text + "\"");
        return text.substr(start, at - start);
    }
};

double number_value(const std::string &name, const std::string &word)
{
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        throw Failure("parameter " + name + ": '" + word + "' is not a number");
    return value;
}

Parameters parse_parameters(const char *input)
{
    if (input == nullptr)
        throw Failure("no parameter string");
    std::string text(input);
    Reader reader{text};
    Parameters parameters;
    reader.expect('(');
    std::string root = reader.token();
    if (root != ROOT_NAME)
        throw Failure("parameter string is for '" + root + "', not " + ROOT_NAME);
    while (!reader.peek(')')) {
        reader.expect('(');
        std::string name = reader.token();
        std::string value = reader.token();
        reader.expect(')');
        if (name == "boost") {
            double code = number_value(name, value);
            if (code != std::floor(code))
                throw Failure("boost code must be an integer, got " + value);
            if (code < 0 || code > BOOST_TOP)
                throw Failure("boost code " + value + " is outside 0 to 15");
            parameters.boost = (int)code;
        }
        else if (name == "data_file") parameters.data_file = value;
        else if (name == "clock_phase") {
            parameters.clock_phase = number_value(name, value) * 1e-12;
            parameters.has_phase = true;
        }
        else if (name == "noise") {
            if (value != "True" && value != "False")
                throw Failure("parameter noise must be True or False, got " + value);
            parameters.noise = value == "True";
        }
        else throw Failure("unknown parameter '" + name + "'");
    }
    reader.expect(')');
    reader.space();
    if (reader.at != text.size())
        throw Failure("garbled parameter string: text after the closing parenthesis in \"" + text + "\"");
    if (parameters.boost < 0)
        throw Failure("parameter string gives no boost code");
    if (parameters.data_file.empty())
        throw Failure("parameter string gives no data_file");
    if (!parameters.has_phase)
        throw Failure("parameter string gives no clock_phase");
    return parameters;
}

// ----------------------------------------------------------------------------
// Model state
// ----------------------------------------------------------------------------

double interpolate(const std::vector<double> &x, const std::vector<double> &y, double at)
{
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    double share = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + share * (y[i] - y[i - 1]);
}

struct Model {
    Data data;
    Parameters parameters;
    double interval = 0.0;
    double ui = 0.0;
    std::vector<double> taps;          // CTLE at the simulation's interval
    int taps_before = 0;
    std::vector<double> input;         // CTLE input history, a ring
    long input_at = 0;
    std::vector<double> output;        // slicer-input waveform kept for decisions
    long long output_start = 0;        // sample index of output[0]
    long long samples_in = 0;
    std::vector<int> shifts;
    std::vector<double> weights;
    long long next_crossing = 0;       // index of the next slicer clock crossing
    double levels[2][4];
    double step_volts = 0.0;
    long long decisions[2] = {0, 0};
    uint64_t seed = 0x9e3779b97f4a7c15ULL;
    std::string out_text;
    std::string message;

    double through(double linear) const
    {
        return interpolate(data.dc_pad, data.dc_out, linear / data.dc_gain);
    }

    double crossing_time(long long n) const
    {
        double time = parameters.clock_phase + n * ui;
        return (n % 2) ? time + data.clock_skew : time;
    }

    double gaussian()
    {
        auto uniform = [this]() {
            seed ^= seed << 13; seed ^= seed >> 7; seed ^= seed << 17;
            return ((seed >> 11) + 0.5) / 9007199254740992.0;
        };
        double a = uniform(), b = uniform();
        return std::sqrt(-2 * std::log(a)) * std::cos(2 * PI * b);
    }
};

// CTLE record moved onto the simulation's interval through its step response
void resample_ctle(Model &model)
{
    const std::vector<double> &record = model.data.ctle[model.parameters.boost];
    double step = model.data.step;
    double interval = model.interval;
    if (std::fabs(interval - step) <= 1e-6 * step) {
        model.taps = record;
        model.taps_before = model.data.ctle_start;
        return;
    }
    std::vector<double> times(record.size() + 1), cumulative(record.size() + 1, 0.0);
    for (std::size_t k = 0; k <= record.size(); ++k) {
        times[k] = (k - model.data.ctle_start - 0.5) * step;
        if (k > 0) cumulative[k] = cumulative[k - 1] + record[k - 1];
    }
    int before = (int)std::ceil(model.data.ctle_start * step / interval);
    int count = before + (int)std::ceil((record.size() - model.data.ctle_start) * step / interval);
    model.taps.assign(count, 0.0);
    for (int k = 0; k < count; ++k) {
        double centre = (k - before) * interval;
        model.taps[k] = interpolate(times, cumulative, centre + interval / 2)
                        - interpolate(times, cumulative, centre - interval / 2);
    }
    model.taps_before = before;
}

void prepare(Model &model, double interval, double ui)
{
    model.interval = interval;
    model.ui = ui;
    resample_ctle(model);
    model.input.assign(model.taps.size(), 0.0);

    // sampling function on whole samples
    std::map<int, double> merged;
    for (std::size_t i = 0; i < model.data.sampling_times.size(); ++i)
        merged[(int)std::lround(model.data.sampling_times[i] / interval)] += model.data.sampling_taps[i];
    for (auto &[shift, weight] : merged) {
        model.shifts.push_back(shift);
        model.weights.push_back(weight);
    }
    if (model.shifts.empty()) {
        model.shifts.push_back(0);
        model.weights.push_back(1.0);
    }

    // Level estimates whose midpoints are the trained thresholds, the lower
    // two levels as far apart as the middle two
    std::vector<double> dac = model.data.dac_volts;
    model.step_volts = (dac.back() - dac.front()) / (DAC_CODES - 1);
    for (int p = 0; p < 2; ++p) {
        double low = dac[model.data.codes[p][0]], middle = dac[model.data.codes[p][1]];
        double high = dac[model.data.codes[p][2]];
        double half = (middle - low) / 2;
        model.levels[p][0] = low - half;
        model.levels[p][1] = low + half;
        model.levels[p][2] = middle + half;
        model.levels[p][3] = 2 * high - model.levels[p][2];
    }
    model.next_crossing = 0;
    while (model.crossing_time(model.next_crossing) + model.shifts.front() * interval < 0)
        ++model.next_crossing;
}

// ----------------------------------------------------------------------------
// Slicer decisions and level tracking
// ----------------------------------------------------------------------------

void decide(Model &model, long long n)
{
    int phase = (int)(n % 2);
    long long centre = std::llround(model.crossing_time(n) / model.interval);
    double sample = 0.0;
    for (std::size_t i = 0; i < model.shifts.size(); ++i)
        sample += model.weights[i] * model.output[centre + model.shifts[i] - model.output_start];
    if (model.parameters.noise)
        sample += model.data.noise_rms * model.gaussian();

    double *levels = model.levels[phase];
    int decided = 0;
    for (int k = 0; k < 3; ++k) {
        double threshold = (levels[k] + levels[k + 1]) / 2 + model.data.offsets[4 * phase + k];
        if (sample > threshold)
            decided = k + 1;
    }

    // Sign-sign tracking: the error slicer sits on the estimate of one level
    // a slot, and only decisions of that level move it.
    long long count = model.decisions[phase]++;
    int slot = (int)((count / SLOT) % SLOTS);
    if (slot < 4 && count % SLOT >= BLANK && decided == slot) {
        bool above = sample > levels[slot] + model.data.offsets[4 * phase + 3];
        levels[slot] += (above ? 1 : -1) * model.step_volts / 16;
    }
}

void write_out(Model &model)
{
    std::ostringstream text;
    text.precision(6);
    text << "(" << ROOT_NAME << " (decisions " << model.decisions[0] + model.decisions[1] << ")";
    for (int p = 0; p < 2; ++p) {
        text << " (levels_phase" << p * 180;
        for (int k = 0; k < 4; ++k)
            text << " " << model.levels[p][k] * 1e3;
        text << ")";
    }
    text << ")";
    model.out_text = text.str();
}

char *keep(std::string &owner, const std::string &text)
{
    owner = text;
    return const_cast<char *>(owner.c_str());
}

}  // namespace

// ----------------------------------------------------------------------------
// AMI entry points
// ----------------------------------------------------------------------------

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    static std::string failure_text;
    static std::string failure_out;
    if (AMI_memory_handle) *AMI_memory_handle = nullptr;
    Model *model = new Model();
    try {
        if (impulse_matrix == nullptr || row_size <= 0 || aggressors < 0)
            throw Failure("no impulse response given");
        if (!(sample_interval > 0) || !(bit_time > 0))
            throw Failure("sample interval and bit time must be positive");
        double ratio = bit_time / sample_interval;
        if (std::fabs(ratio - std::round(ratio)) > 1e-6 * ratio)
            throw Failure("bit time must be a whole number of sample intervals");
        model->parameters = parse_parameters(AMI_parameters_in);
        model->data = read_data(model->parameters.data_file);
        prepare(*model, sample_interval, bit_time);

        // CTLE on every row, causal, so the result lags by the taps before zero
        std::vector<double> row(row_size);
        for (long r = 0; r <= aggressors; ++r) {
            double *values = impulse_matrix + r * row_size;
            std::copy(values, values + row_size, row.begin());
            for (long n = 0; n < row_size; ++n) {
                double sum = 0.0;
                long last = std::min<long>(n, (long)model->taps.size() - 1);
                for (long k = 0; k <= last; ++k)
                    sum += model->taps[k] * row[n - k];
                values[n] = sum;
            }
        }

        // The impulse is linear, so the DC curve enters as the ratio that it
        // gives the largest pulse, a symbol of value 1 on an outer level.
        long spb = std::lround(ratio);
        double peak = 0.0, running = 0.0;
        for (long n = 0; n < row_size; ++n) {
            running += impulse_matrix[n] * sample_interval;
            if (n >= spb) running -= impulse_matrix[n - spb] * sample_interval;
            peak = std::max(peak, running);
        }
        double compression = peak > 0 ? (model->through(peak) - model->through(0.0)) / peak : 1.0;
        for (long n = 0; n < (aggressors + 1) * row_size; ++n)
            impulse_matrix[n] *= compression;

        write_out(*model);
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(model->out_text.c_str());
        model->message = "godar_rx: boost code " + std::to_string(model->parameters.boost) + ", data "
                         + model->parameters.data_file;
        if (msg) *msg = const_cast<char *>(model->message.c_str());
        if (AMI_memory_handle) *AMI_memory_handle = model;
        return 1;
    }
    catch (const std::exception &error) {
        delete model;
        if (msg) *msg = keep(failure_text, std::string("godar_rx error: ") + error.what());
        if (AMI_parameters_out) *AMI_parameters_out = keep(failure_out, std::string("(") + ROOT_NAME + ")");
        return 0;
    }
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory)
{
    Model *model = static_cast<Model *>(AMI_memory);
    if (model == nullptr || wave == nullptr || wave_size < 0)
        return 0;
    Model &m = *model;
    long length = (long)m.taps.size();
    long spb = std::max(1L, std::lround(m.ui / m.interval));

    // CTLE and DC curve; the waveform handed back lags by the taps before zero
    for (long i = 0; i < wave_size; ++i) {
        m.input[m.input_at] = wave[i];
        double sum = 0.0;
        for (long k = 0; k < length; ++k)
            sum += m.taps[k] * m.input[(m.input_at - k + length) % length];
        m.input_at = (m.input_at + 1) % length;
        ++m.samples_in;
        double value = m.through(sum);
        if (m.samples_in - 1 - m.taps_before >= 0)
            m.output.push_back(value);
        wave[i] = value;
    }
    long long available = m.output_start + (long long)m.output.size();

    // decisions whose whole sampling function lies in the waveform so far
    long reported = 0;
    long capacity = wave_size / spb + 2;
    double latency = m.taps_before * m.interval;
    while (true) {
        double crossing = m.crossing_time(m.next_crossing);
        long long centre = std::llround(crossing / m.interval);
        if (centre + m.shifts.back() >= available)
            break;
        decide(m, m.next_crossing);
        if (clock_times && reported < capacity)
            clock_times[reported++] = crossing + m.data.decision_delay + latency - m.ui / 2;
        ++m.next_crossing;
    }
    if (clock_times)
        clock_times[reported] = -1.0;

    // history older than the next decision is dropped
    long long keep_from = std::llround(m.crossing_time(m.next_crossing) / m.interval) + m.shifts.front() - 2;
    if (keep_from > m.output_start) {
        long long drop = std::min<long long>(keep_from - m.output_start, (long long)m.output.size());
        m.output.erase(m.output.begin(), m.output.begin() + drop);
        m.output_start += drop;
    }

    write_out(m);
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(m.out_text.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}
