// txpll bring-up in the behavioural model

#include <ngspice/sharedspice.h>

#include <sys/resource.h>
#include <sys/stat.h>
#include <unistd.h>

#include <atomic>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

// Register map
const int ADDR_CTRL = 0x0;
const int ADDR_STATUS = 0x1;
const int ADDR_BAND = 0x2;
const int ADDR_ICP = 0x3;
const int ADDR_CAL_MARGIN = 0x4;
const int ADDR_COUNT_LO = 0x5;
const int ADDR_COUNT_HI = 0x6;
const int ADDR_LOCK_CFG = 0x7;
const int ADDR_ID = 0xF;
const int ID_VALUE = 0xA7;

const int CTRL_ENABLE = 0x01;
const int CTRL_AUTO_RECAL = 0x08;
const int STATUS_LOCK = 0x01;
const int STATUS_LOSS = 0x02;
const int STATUS_CAL_DONE = 0x04;
const int STATUS_CAL_FAIL = 0x08;
const int STATUS_BUSY = 0x10;

// Settings written at bring-up, the register map's reset values with auto-recal
const int SET_CTRL = CTRL_ENABLE | CTRL_AUTO_RECAL;
const int SET_BAND = 0x00;
const int SET_ICP = 0x01;
const int SET_CAL_MARGIN = 0x02;
const int SET_LOCK_CFG = 0x54;
const int SEARCH_TARGET = 256;
const int LOCK_WINDOW = 32;

// Host timing in reference periods
const int RESET_PERIODS = 4;
const int CLOCK_WATCHDOG_PERIODS = 8;
const int PROGRESS_PERIODS = 1000;

// Control cycles for which an open loop is watched after CAL_FAIL
const int OPEN_WATCH_CYCLES = 64;

// References well beyond the bands' 200 to 260 MHz are accepted, so that a failing search can be run
const double FREF_MIN_MHZ = 100.0;
const double FREF_MAX_MHZ = 300.0;
const long CYCLES_MIN = 100;
const long CYCLES_MAX = 200000;

const char *LIBRARY = "txpll_ctrl_cosim.so";
const char *OSCILLATOR = "vco.osdi";
const char *INCLUDE = "txpll_model.inc";

enum Exit {
    EXIT_LOCKED = 0,
    EXIT_ERROR = 1,
    EXIT_USAGE = 2,
    EXIT_CAL_FAIL = 3,
    EXIT_TIMEOUT = 4,
    EXIT_LOSS = 5,
};

const char *USAGE =
    "usage: txpll_bringup --fref-mhz MHZ --cycles N [options]\n"
    "\n"
    "  --fref-mhz MHZ              reference frequency, 100 to 300 MHz\n"
    "  --cycles N                  run length in reference cycles, 100 to 200000\n"
    "  --stop-reference-after N    stop the reference after N of its cycles\n"
    "  --deck FILE                 model deck (model/txpll_model.sp)\n"
    "  --include FILE              model parameter include (model/typical.inc)\n"
    "  --models DIR                folder with vco.osdi and txpll_ctrl_cosim.so (build/bringup/models)\n"
    "  --run-dir DIR               folder of this run (build/bringup/run)\n"
    "\n"
    "exit status: 0 locked and held, 1 run error, 2 bad command line, 3 CAL_FAIL with the loop open,\n"
    "4 time-out before LOCK, 5 loss of lock or CTRL_CLK stopped\n";

struct Options {
    double fref = 0;
    long cycles = 0;
    long stop_reference = 0;
    std::string deck = "model/txpll_model.sp";
    std::string include = "model/typical.inc";
    std::string models = "build/bringup/models";
    std::string run_dir = "build/bringup/run";
};

void fail(const char *format, ...)
{
    va_list arguments;
    va_start(arguments, format);
    std::fputs("txpll_bringup: error: ", stderr);
    std::vfprintf(stderr, format, arguments);
    std::fputc('\n', stderr);
    va_end(arguments);
}

void say(const char *format, ...)
{
    va_list arguments;
    va_start(arguments, format);
    std::vprintf(format, arguments);
    std::fputc('\n', stdout);
    std::fflush(stdout);
    va_end(arguments);
}

bool parse_number(const std::string &text, double &value)
{
    if (text.empty())
        return false;
    char *end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && *end == '\0' && std::isfinite(value);
}

bool parse_count(const std::string &text, long &value)
{
    if (text.empty() || !std::isdigit(static_cast<unsigned char>(text[0])))
        return false;
    char *end = nullptr;
    errno = 0;
    value = std::strtol(text.c_str(), &end, 10);
    return errno == 0 && *end == '\0';
}

bool is_file(const std::string &path)
{
    struct stat info;
    return stat(path.c_str(), &info) == 0 && S_ISREG(info.st_mode);
}

bool is_directory(const std::string &path)
{
    struct stat info;
    return stat(path.c_str(), &info) == 0 && S_ISDIR(info.st_mode);
}

std::string absolute(const std::string &path)
{
    if (!path.empty() && path[0] == '/')
        return path;
    char here[4096];
    if (!getcwd(here, sizeof here))
        return path;
    return std::string(here) + "/" + path;
}

bool make_directories(const std::string &path)
{
    std::string partial;
    std::stringstream parts(path);
    std::string part;
    if (!path.empty() && path[0] == '/')
        partial = "/";
    while (std::getline(parts, part, '/')) {
        if (part.empty())
            continue;
        partial += part + "/";
        if (mkdir(partial.c_str(), 0777) != 0 && errno != EEXIST)
            return false;
    }
    return is_directory(path);
}

// Command line
int parse_options(int argc, char **argv, Options &options)
{
    bool have_fref = false, have_cycles = false;
    for (int index = 1; index < argc; index++) {
        std::string option = argv[index];
        if (option == "--help" || option == "-h") {
            std::fputs(USAGE, stdout);
            std::exit(0);
        }
        if (option.rfind("--", 0) != 0) {
            fail("unexpected argument '%s'", option.c_str());
            return EXIT_USAGE;
        }
        const char *known[] = {"--fref-mhz", "--cycles", "--stop-reference-after", "--deck", "--include", "--models",
                               "--run-dir"};
        bool is_known = false;
        for (const char *name : known)
            is_known = is_known || option == name;
        if (!is_known) {
            fail("unknown option '%s'", option.c_str());
            return EXIT_USAGE;
        }
        if (index + 1 >= argc) {
            fail("option %s needs a value", option.c_str());
            return EXIT_USAGE;
        }
        std::string value = argv[++index];

        if (option == "--fref-mhz") {
            double mhz;
            if (!parse_number(value, mhz)) {
                fail("--fref-mhz '%s' is not a number", value.c_str());
                return EXIT_USAGE;
            }
            if (mhz < FREF_MIN_MHZ || mhz > FREF_MAX_MHZ) {
                fail("--fref-mhz %g is outside %g to %g MHz, where the model has no meaning", mhz, FREF_MIN_MHZ,
                     FREF_MAX_MHZ);
                return EXIT_USAGE;
            }
            options.fref = mhz * 1e6;
            have_fref = true;
        } else if (option == "--cycles") {
            if (!parse_count(value, options.cycles)) {
                fail("--cycles '%s' is not a whole number of reference cycles", value.c_str());
                return EXIT_USAGE;
            }
            if (options.cycles < CYCLES_MIN || options.cycles > CYCLES_MAX) {
                fail("--cycles %ld is outside %ld to %ld", options.cycles, CYCLES_MIN, CYCLES_MAX);
                return EXIT_USAGE;
            }
            have_cycles = true;
        } else if (option == "--stop-reference-after") {
            if (!parse_count(value, options.stop_reference) || options.stop_reference < 1) {
                fail("--stop-reference-after '%s' is not a positive whole number of cycles", value.c_str());
                return EXIT_USAGE;
            }
        } else if (option == "--deck") {
            options.deck = value;
        } else if (option == "--include") {
            options.include = value;
        } else if (option == "--models") {
            options.models = value;
        } else {
            options.run_dir = value;
        }
    }

    if (!have_fref || !have_cycles) {
        fail("%s is required", have_fref ? "--cycles" : "--fref-mhz");
        std::fputs(USAGE, stderr);
        return EXIT_USAGE;
    }
    if (options.stop_reference && options.stop_reference >= options.cycles) {
        fail("--stop-reference-after %ld must be less than --cycles %ld", options.stop_reference, options.cycles);
        return EXIT_USAGE;
    }
    return EXIT_LOCKED;
}

// Parameter include
struct Include {
    std::vector<std::string> lines;
    std::map<std::string, double> values;
};

bool read_include(const std::string &path, Include &include)
{
    std::ifstream input(path);
    if (!input) {
        fail("cannot read the include %s", path.c_str());
        return false;
    }
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        number++;
        std::string text = line;
        while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back())))
            text.pop_back();
        if (text.empty() || text[0] == '*') {
            include.lines.push_back(text);
            continue;
        }
        char name[128], value[128];
        if (std::sscanf(text.c_str(), ".param %127[A-Za-z0-9_] = %127s", name, value) != 2) {
            fail("%s:%d: not a .param line: %s", path.c_str(), number, text.c_str());
            return false;
        }
        double number_value;
        if (!parse_number(value, number_value)) {
            fail("%s:%d: garbled value '%s'", path.c_str(), number, value);
            return false;
        }
        std::string key = name;
        for (char &letter : key)
            letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
        include.values[key] = number_value;
        include.lines.push_back(text);
    }
    for (const char *needed : {"fref", "vdd", "ref_delay", "logic", "stop_time", "out_step", "max_step"}) {
        if (!include.values.count(needed)) {
            fail("%s: no parameter %s", path.c_str(), needed);
            return false;
        }
    }
    return true;
}

bool write_include(const std::string &path, const Include &include, const std::string &source,
                   const std::map<std::string, double> &overrides)
{
    std::ofstream output(path);
    output << "* txpll model parameters for a bring-up run, written by txpll_bringup\n";
    output << "* Copy of " << source << "\n";
    for (const std::string &line : include.lines)
        output << line << "\n";
    // ngspice takes the last definition of a parameter, so the overrides follow the copy
    output << "* Bring-up run: bus from the host program, this reference and run length\n";
    char text[160];
    for (const auto &entry : overrides) {
        std::snprintf(text, sizeof text, ".param %s=%.12g\n", entry.first.c_str(), entry.second);
        output << text;
    }
    output.close();
    if (!output) {
        fail("cannot write %s", path.c_str());
        return false;
    }
    return true;
}

// Deck without its control section, which would run the transient on loading
bool read_deck(const std::string &path, std::vector<std::string> &lines)
{
    std::ifstream input(path);
    if (!input) {
        fail("cannot read the deck %s", path.c_str());
        return false;
    }
    std::string line;
    bool control = false;
    while (std::getline(input, line)) {
        std::string lower = line;
        for (char &letter : lower)
            letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
        size_t start = lower.find_first_not_of(" \t");
        std::string head = start == std::string::npos ? "" : lower.substr(start);
        if (head.rfind(".control", 0) == 0) {
            control = true;
            continue;
        }
        if (head.rfind(".endc", 0) == 0) {
            control = false;
            continue;
        }
        if (control)
            continue;

        // Point the deck's own includes at its folder, because ngspice reads them from the run folder
        if (head.rfind(".include", 0) == 0) {
            std::istringstream fields(line.substr(start));
            std::string keyword, name;
            fields >> keyword >> name;
            if (!name.empty() && name != INCLUDE && name[0] != '/') {
                size_t slash = path.rfind('/');
                std::string folder = slash == std::string::npos ? "." : path.substr(0, slash);
                line = ".include " + folder + "/" + name;
            }
        }
        lines.push_back(line);
    }
    if (lines.empty() || lines.back().find(".end") == std::string::npos) {
        fail("%s does not end with .end", path.c_str());
        return false;
    }
    return true;
}

// Host on the register bus
struct Access {
    bool write;
    int address;
    int data;
    const char *name;
};

std::string status_text(int status)
{
    std::string text;
    const std::pair<int, const char *> bits[] = {{STATUS_LOCK, "lock"}, {STATUS_LOSS, "loss"},
                                                 {STATUS_CAL_DONE, "cal_done"}, {STATUS_CAL_FAIL, "cal_fail"},
                                                 {STATUS_BUSY, "busy"}};
    for (const auto &bit : bits) {
        if (status & bit.first)
            text += (text.empty() ? "" : " ") + std::string(bit.second);
    }
    return text.empty() ? "idle" : text;
}

enum class Outcome { Running, Locked, CalFail, LossOfLock, ClockStopped, Error };
enum class Reading { Settings, None, Search, Lock };

class Host {
  public:
    Host(double fref, double stop_time, double vdd)
        : period_(1.0 / fref), stop_time_(stop_time), vdd_(vdd)
    {
        release_time_ = RESET_PERIODS * period_;

        // Read ID, then write in the register map's order and read back
        queue_ = {{false, ADDR_ID, 0, "ID"},
                  {true, ADDR_CTRL, SET_CTRL, "CTRL"},
                  {true, ADDR_STATUS, STATUS_LOSS, "STATUS"},
                  {true, ADDR_BAND, SET_BAND, "BAND"},
                  {true, ADDR_ICP, SET_ICP, "ICP"},
                  {true, ADDR_CAL_MARGIN, SET_CAL_MARGIN, "CAL_MARGIN"},
                  {true, ADDR_LOCK_CFG, SET_LOCK_CFG, "LOCK_CFG"},
                  {false, ADDR_CTRL, 0, "CTRL"},
                  {false, ADDR_BAND, 0, "BAND"},
                  {false, ADDR_ICP, 0, "ICP"},
                  {false, ADDR_CAL_MARGIN, 0, "CAL_MARGIN"},
                  {false, ADDR_LOCK_CFG, 0, "LOCK_CFG"}};
    }

    // Level of one external source, asked for by ngspice at each step
    double source(const char *name) const
    {
        std::string key = name;
        for (char &letter : key)
            letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
        int level = 0;
        if (key == "vhrst")
            level = rst_n_;
        else if (key == "vhwrite")
            level = write_;
        else if (key.size() == 4 && key.compare(0, 3, "vha") == 0)
            level = (address_ >> (key[3] - '0')) & 1;
        else if (key.size() == 4 && key.compare(0, 3, "vhd") == 0)
            level = (data_ >> (key[3] - '0')) & 1;
        else
            unknown_source_ = key;
        return level ? vdd_ : 0.0;
    }

    // One accepted point: time, CTRL_CLK, read data and the model's LOCK and FORCE
    void sample(double time, bool clock, int rdata, bool lock, bool force, double vctrl)
    {
        if (finished())
            return;
        time_ = time;
        lock_ = lock;
        force_ = force;
        vctrl_ = vctrl;

        if (time >= next_progress_) {
            say("  %8.3f us  cycle %6.0f  STATUS %s", time * 1e6, time / period_,
                seen_clock_ ? status_text(status_).c_str() : "(reset)");
            next_progress_ += PROGRESS_PERIODS * period_;
        }

        // Release reset after a few reference periods
        if (!released_) {
            if (time >= release_time_) {
                rst_n_ = 1;
                released_ = true;
                last_edge_ = time;
                say("%8.3f us  reset released", time * 1e6);
            }
            return;
        }

        if (clock != clock_level_) {
            clock_level_ = clock;
            last_edge_ = time;
            seen_clock_ = true;
            if (!clock)
                falling_edge(rdata);
        } else if (time - last_edge_ > CLOCK_WATCHDOG_PERIODS * period_) {
            if (!seen_clock_) {
                error("no CTRL_CLK edge within %d reference periods of the reset release: the logic is not running",
                      CLOCK_WATCHDOG_PERIODS);
            } else {
                say("%8.3f us  CTRL_CLK stopped, no edge since %.3f us (%d reference periods): reference lost, "
                    "treated as loss of lock", time * 1e6, last_edge_ * 1e6, CLOCK_WATCHDOG_PERIODS);
                if (lock_)
                    say("%8.3f us  the model's LOCK is still high, because the stopped logic cannot lower it",
                        time * 1e6);
                outcome_ = Outcome::ClockStopped;
                done_ = true;
            }
        }
    }

    // Read by the main thread while the simulation runs
    bool finished() const { return done_; }

    // Verdict at the end of the run
    int report(double end_time)
    {
        say("");
        if (!unknown_source_.empty())
            error("the deck has an external source %s that the host does not drive", unknown_source_.c_str());
        switch (outcome_) {
        case Outcome::Error:
            say("result: run error, %s", message_.c_str());
            return EXIT_ERROR;
        case Outcome::ClockStopped:
            say("result: loss of lock, CTRL_CLK stopped %.3f us from reset release%s",
                (last_edge_ - release_time_) * 1e6, locked_at_ > 0 ? locked_summary().c_str() : ", before LOCK");
            return EXIT_LOSS;
        case Outcome::LossOfLock:
            say("result: loss of lock %.3f us from reset release, STATUS %s%s", (lost_at_ - release_time_) * 1e6,
                status_text(status_).c_str(), locked_summary().c_str());
            return EXIT_LOSS;
        case Outcome::CalFail:
            if (!open_) {
                say("result: run error, CAL_FAIL but the loop did not stay open (model LOCK %d, FORCE %d)", lock_,
                    force_);
                return EXIT_ERROR;
            }
            say("result: CAL_FAIL %.3f us from reset release, band %d, last search window counted %d against %d "
                "(CAL_MARGIN %d), loop open (model: FORCE high, pump off, VCTRL %.3f V, LOCK low)",
                (cal_fail_at_ - release_time_) * 1e6, search_band_, search_count_, SEARCH_TARGET, SET_CAL_MARGIN,
                vctrl_);
            return EXIT_CAL_FAIL;
        case Outcome::Locked:
            if (end_time < stop_time_ * (1 - 1e-6)) {
                say("result: run error, the model stopped at %.3f us before the run's end", end_time * 1e6);
                return EXIT_ERROR;
            }
            say("result: locked%s, held to %.3f us", locked_summary().c_str(), end_time * 1e6);
            return EXIT_LOCKED;
        case Outcome::Running:
            if (end_time < stop_time_ * (1 - 1e-6)) {
                say("result: run error, the model stopped at %.3f us before the run's end", end_time * 1e6);
                return EXIT_ERROR;
            }
            say("result: time-out, no LOCK and no CAL_FAIL within %.0f reference cycles (%.3f us), STATUS %s",
                stop_time_ / period_, stop_time_ * 1e6, status_text(status_).c_str());
            return EXIT_TIMEOUT;
        }
        return EXIT_ERROR;
    }

    void error(const char *format, ...)
    {
        if (outcome_ == Outcome::Error)
            return;
        char text[512];
        va_list arguments;
        va_start(arguments, format);
        std::vsnprintf(text, sizeof text, format, arguments);
        va_end(arguments);
        message_ = text;
        outcome_ = Outcome::Error;
        done_ = true;
        fail("%.3f us: %s", time_ * 1e6, text);
    }

  private:
    std::string locked_summary() const
    {
        char text[200];
        if (lock_band_ < 0)
            std::snprintf(text, sizeof text, ", lock time %.3f us from reset release, band and count not read",
                          (locked_at_ - release_time_) * 1e6);
        else
            std::snprintf(text, sizeof text, ", band %d, count %d of %d, lock time %.3f us from reset release",
                          lock_band_, lock_count_, LOCK_WINDOW, (locked_at_ - release_time_) * 1e6);
        return text;
    }

    // Finish one access and start the next, half a cycle away from the logic's clock edge
    void falling_edge(int rdata)
    {
        cycle_++;
        if (pending_)
            finish(current_, rdata);
        if (finished())
            return;

        write_ = 0;
        pending_ = true;
        if (!queue_.empty()) {
            current_ = queue_.front();
            queue_.erase(queue_.begin());
        } else {
            current_ = {false, ADDR_STATUS, 0, "STATUS"};
        }
        address_ = current_.address;
        data_ = current_.data;
        if (current_.write) {
            write_ = 1;
            say("%8.3f us  write %-10s 0x%02X", time_ * 1e6, current_.name, current_.data);
        }
    }

    void finish(const Access &access, int rdata)
    {
        if (access.write)
            return;
        if (access.address != ADDR_STATUS || status_reads_ == 0)
            say("%8.3f us  read  %-10s 0x%02X", time_ * 1e6, access.name, rdata);

        switch (access.address) {
        case ADDR_ID:
            if (rdata != ID_VALUE)
                error("ID reads 0x%02X, not 0x%02X: no txpll register block on the bus", rdata, ID_VALUE);
            return;
        case ADDR_CTRL:
            check_readback(access, rdata & 0x0F, SET_CTRL);
            return;
        case ADDR_BAND:
            if (reading_ != Reading::Settings) {
                band_ = rdata >> 4;
                return;
            }
            check_readback(access, rdata & 0x0F, SET_BAND);
            return;
        case ADDR_ICP:
            check_readback(access, rdata, SET_ICP);
            return;
        case ADDR_CAL_MARGIN:
            check_readback(access, rdata, SET_CAL_MARGIN);
            return;
        case ADDR_LOCK_CFG:
            check_readback(access, rdata, SET_LOCK_CFG);
            reading_ = Reading::None;
            return;
        case ADDR_COUNT_LO:
            count_ = rdata;
            return;
        case ADDR_COUNT_HI:
            count_ |= rdata << 8;
            announce_result();
            reading_ = Reading::None;
            return;
        case ADDR_STATUS:
            status_reads_++;
            poll(rdata);
            return;
        default:
            return;
        }
    }

    void check_readback(const Access &access, int value, int expected)
    {
        if (value != expected)
            error("%s reads back 0x%02X after a write of 0x%02X", access.name, value, expected);
    }

    // Band and count, read at the end of the search and at LOCK
    void read_result(Reading reading)
    {
        reading_ = reading;
        queue_.push_back({false, ADDR_BAND, 0, "BAND"});
        queue_.push_back({false, ADDR_COUNT_LO, 0, "COUNT_LO"});
        queue_.push_back({false, ADDR_COUNT_HI, 0, "COUNT_HI"});
    }

    void announce_result()
    {
        if (reading_ == Reading::Lock) {
            lock_band_ = band_;
            lock_count_ = count_;
            say("%8.3f us  band %d, count %d in the last window of %d control cycles (%d when on frequency)",
                time_ * 1e6, band_, count_, LOCK_WINDOW, LOCK_WINDOW);
            return;
        }
        search_band_ = band_;
        search_count_ = count_;
        say("%8.3f us  band %d chosen, last search window counted %d against %d", time_ * 1e6, band_, count_,
            SEARCH_TARGET);
    }

    void poll(int status)
    {
        if (status != status_ || status_reads_ == 1)
            say("%8.3f us  STATUS 0x%02X  %s", time_ * 1e6, status, status_text(status).c_str());
        int rose = status & ~status_;
        status_ = status;

        if (outcome_ == Outcome::CalFail) {
            // Watch the loop stay open, then end the run
            if ((status & STATUS_LOCK) || lock_ || !force_)
                open_ = false;
            if (cycle_ - cal_fail_cycle_ >= OPEN_WATCH_CYCLES && reading_ == Reading::None)
                done_ = true;
            return;
        }

        if (rose & STATUS_CAL_DONE) {
            say("%8.3f us  band search done", time_ * 1e6);
            read_result(Reading::Search);
        }
        if (rose & STATUS_CAL_FAIL) {
            say("%8.3f us  CAL_FAIL: the band search found no band within CAL_MARGIN, the loop stays open",
                time_ * 1e6);
            outcome_ = Outcome::CalFail;
            cal_fail_at_ = time_;
            cal_fail_cycle_ = cycle_;
            open_ = !(status & STATUS_LOCK) && !lock_ && force_;
            read_result(Reading::Search);
            return;
        }
        if ((rose & STATUS_LOCK) && outcome_ == Outcome::Running) {
            locked_at_ = time_;
            outcome_ = Outcome::Locked;
            say("%8.3f us  LOCK, %.3f us from reset release", time_ * 1e6, (time_ - release_time_) * 1e6);
            read_result(Reading::Lock);
            return;
        }
        if (outcome_ == Outcome::Locked && (!(status & STATUS_LOCK) || (status & STATUS_LOSS))) {
            lost_at_ = time_;
            outcome_ = Outcome::LossOfLock;
            done_ = true;
            say("%8.3f us  loss of lock, STATUS %s", time_ * 1e6, status_text(status).c_str());
        }
    }

    double period_, stop_time_, vdd_;
    double release_time_ = 0;
    double next_progress_ = 0;
    double time_ = 0;
    double last_edge_ = 0;
    double locked_at_ = -1;
    double lost_at_ = -1;
    double cal_fail_at_ = -1;
    double vctrl_ = 0;
    bool released_ = false;
    bool clock_level_ = false;
    bool seen_clock_ = false;
    bool pending_ = false;
    Reading reading_ = Reading::Settings;
    bool lock_ = false;
    bool force_ = false;
    bool open_ = false;
    std::atomic<bool> done_{false};
    long cycle_ = 0;
    long cal_fail_cycle_ = 0;
    long status_reads_ = 0;
    int rst_n_ = 0;
    int write_ = 0;
    int address_ = ADDR_ID;
    int data_ = 0;
    int status_ = 0;
    int band_ = -1;
    int count_ = -1;
    int search_band_ = -1;
    int search_count_ = -1;
    int lock_band_ = -1;
    int lock_count_ = -1;
    Outcome outcome_ = Outcome::Running;
    Access current_ = {false, ADDR_ID, 0, "ID"};
    std::vector<Access> queue_;
    std::string message_;
    mutable std::string unknown_source_;
};

// Simulator callbacks
struct Run {
    Host *host = nullptr;
    FILE *log = nullptr;
    std::vector<std::string> errors;
    std::map<std::string, int> index;
    std::atomic<bool> ended{false};
    double end_time = 0;
    long points = 0;
};

Run run;

std::string vector_key(const char *name)
{
    std::string key = name;
    for (char &letter : key)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    if (key.rfind("v(", 0) == 0 && key.back() == ')')
        key = key.substr(2, key.size() - 3);
    return key;
}

int on_output(char *text, int, void *)
{
    if (run.log)
        std::fprintf(run.log, "%s\n", text);
    std::string lower = text;
    for (char &letter : lower)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    bool problem = (lower.find("error") != std::string::npos && lower.find("errors") == std::string::npos) ||
                   lower.find("aborted") != std::string::npos || lower.find("too small") != std::string::npos ||
                   lower.find("cannot open") != std::string::npos;
    if (problem) {
        run.errors.push_back(text);
        std::fprintf(stderr, "ngspice: %s\n", text);
    }
    return 0;
}

int on_status(char *, int, void *) { return 0; }

int on_exit(int status, NG_BOOL, NG_BOOL, int, void *)
{
    run.errors.push_back("ngspice asked to exit with status " + std::to_string(status));
    return status;
}

int on_init_data(pvecinfoall info, int, void *)
{
    run.index.clear();
    for (int number = 0; number < info->veccount; number++)
        run.index[vector_key(info->vecs[number]->vecname)] = number;
    return 0;
}

int on_data(pvecvaluesall values, int, int, void *)
{
    static const char *needed[] = {"time", "host_clk", "lock", "force", "vctrl", "rd0", "rd1", "rd2", "rd3",
                                   "rd4", "rd5", "rd6", "rd7"};
    static int slots[13];
    static bool found = false;
    if (!found) {
        for (int number = 0; number < 13; number++) {
            auto entry = run.index.find(needed[number]);
            if (entry == run.index.end()) {
                run.host->error("the deck has no vector %s, so it lacks the host bus section (logic=2)",
                                needed[number]);
                return 0;
            }
            slots[number] = entry->second;
        }
        found = true;
    }
    auto value = [&](int number) { return values->vecsa[slots[number]]->creal; };

    double time = value(0);
    int rdata = 0;
    for (int bit = 0; bit < 8; bit++)
        rdata |= (value(5 + bit) > 0.5) << bit;
    run.end_time = time;
    run.points++;
    run.host->sample(time, value(1) > 0.5, rdata, value(2) > 0.5, value(3) > 0.5, value(4));
    return 0;
}

// ngspice passes true when its background thread has ended
int on_thread(NG_BOOL ended, int, void *)
{
    if (ended)
        run.ended = true;
    return 0;
}

int on_source(double *voltage, double, char *name, int, void *)
{
    *voltage = run.host->source(name);
    return 0;
}

bool command(const std::string &text)
{
    std::vector<char> buffer(text.begin(), text.end());
    buffer.push_back('\0');
    if (ngSpice_Command(buffer.data()) != 0) {
        fail("ngspice command failed: %s", text.c_str());
        return false;
    }
    return true;
}

// Stop the reference after a whole number of its cycles, through the pulse's count
bool limit_reference(long cycles)
{
    if (!command("let host_ref_pulse = @vref[pulse]"))
        return false;
    pvector_info pulse = ngGet_Vec_Info(const_cast<char *>("host_ref_pulse"));
    if (!pulse || pulse->v_length != 7 || !pulse->v_realdata) {
        fail("the model's reference VREF is not a pulse of seven values");
        return false;
    }
    std::string text = "alter @vref[pulse] = [";
    char number[40];
    for (int index = 0; index < 7; index++) {
        std::snprintf(number, sizeof number, " %.12g", pulse->v_realdata[index]);
        text += number;
    }
    text += " " + std::to_string(cycles) + " ]";
    return command(text);
}

} // namespace

int main(int argc, char **argv)
{
    Options options;
    int status = parse_options(argc, argv, options);
    if (status != EXIT_LOCKED)
        return status;

    // Inputs
    std::string deck = absolute(options.deck);
    std::string include_path = absolute(options.include);
    std::string models = absolute(options.models);
    std::string run_dir = absolute(options.run_dir);
    if (!is_file(deck)) {
        fail("no model deck at %s", deck.c_str());
        return EXIT_USAGE;
    }
    if (!is_file(include_path)) {
        fail("no parameter include at %s", include_path.c_str());
        return EXIT_USAGE;
    }
    for (const char *name : {OSCILLATOR, LIBRARY}) {
        if (!is_file(models + "/" + name)) {
            fail("no %s in %s: build the models first (make bringup)", name, models.c_str());
            return EXIT_ERROR;
        }
    }
    Include include;
    std::vector<std::string> lines;
    if (!read_include(include_path, include) || !read_deck(deck, lines))
        return EXIT_ERROR;

    // Run folder: include, .spiceinit and the logic library
    if (!make_directories(run_dir)) {
        fail("cannot make the run folder %s", run_dir.c_str());
        return EXIT_ERROR;
    }
    double old_fref = include.values["fref"];
    double stop_time = options.cycles / options.fref;
    std::map<std::string, double> overrides = {
        {"logic", 2},
        {"fref", options.fref},
        {"stop_time", stop_time},
        {"out_step", include.values["out_step"] * old_fref / options.fref},
        {"max_step", include.values["max_step"] * old_fref / options.fref},
    };
    if (!write_include(run_dir + "/" + INCLUDE, include, include_path, overrides))
        return EXIT_ERROR;
    {
        std::ofstream init(run_dir + "/.spiceinit");
        init << "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi '" << models << "/" << OSCILLATOR
             << "'\n";
    }
    std::string link = run_dir + "/" + LIBRARY;
    unlink(link.c_str());
    if (symlink((models + "/" + LIBRARY).c_str(), link.c_str()) != 0) {
        fail("cannot link %s into %s", LIBRARY, run_dir.c_str());
        return EXIT_ERROR;
    }

    // ngspice reads .spiceinit and finds the include and the library in the run folder
    if (chdir(run_dir.c_str()) != 0) {
        fail("cannot enter %s", run_dir.c_str());
        return EXIT_ERROR;
    }
    setenv("SPICE_USERINIT_DIR", run_dir.c_str(), 1);
    run.log = std::fopen("ngspice.log", "w");

    Host host(options.fref, stop_time, include.values["vdd"]);
    run.host = &host;
    say("txpll bring-up: reference %.6g MHz, %ld reference cycles (%.3f us)", options.fref / 1e6, options.cycles,
        stop_time * 1e6);
    if (options.stop_reference)
        say("reference stops after %ld cycles (%.3f us)", options.stop_reference,
            options.stop_reference / options.fref * 1e6);
    say("model %s with %s, run folder %s", options.deck.c_str(), options.include.c_str(), options.run_dir.c_str());

    int ident = 0;
    ngSpice_Init(on_output, on_status, on_exit, on_data, on_init_data, on_thread, nullptr);
    ngSpice_Init_Sync(on_source, nullptr, nullptr, &ident, nullptr);

    // Load the deck
    std::vector<char *> circuit;
    for (std::string &line : lines)
        circuit.push_back(&line[0]);
    circuit.push_back(nullptr);
    if (ngSpice_Circ(circuit.data()) != 0 || !run.errors.empty()) {
        fail("ngspice could not load the deck, see %s/ngspice.log", options.run_dir.c_str());
        return EXIT_ERROR;
    }
    if (options.stop_reference && !limit_reference(options.stop_reference))
        return EXIT_ERROR;

    // Keep only what the host reads
    if (!command("save host_clk lock force vctrl rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7"))
        return EXIT_ERROR;

    // Run in the background, and halt once the host has its answer
    if (!command("bg_run"))
        return EXIT_ERROR;
    bool halted = false;
    while (!run.ended) {
        usleep(20000);
        if (host.finished() && !halted) {
            command("bg_halt");
            halted = true;
        }
    }
    if (run.log)
        std::fflush(run.log);

    if (!run.errors.empty())
        host.error("ngspice: %s (see %s/ngspice.log)", run.errors.front().c_str(), options.run_dir.c_str());
    if (run.points == 0)
        host.error("ngspice gave no data (see %s/ngspice.log)", options.run_dir.c_str());
    status = host.report(run.end_time);

    struct rusage usage;
    getrusage(RUSAGE_SELF, &usage);
    say("cpu_s = %.1f", usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                            1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec));
    return status;
}
