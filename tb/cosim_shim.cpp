// ------------------------------------------------------------------------------
// cosim_shim.cpp   d_cosim entry points for the Verilated wrapper
// ------------------------------------------------------------------------------

#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <type_traits>
#include <vector>

#include "verilated.h"
#include "verilated_syms.h"
#include "Vbhiclk_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// The shim that ships with ngspice shifts a plain int by the bit index, which
// breaks on vectors wider than 32 bits and reverses the bit order. This one
// maps d_cosim index k to bit k of the 44-bit input and 35-bit output vectors.

namespace {

constexpr unsigned kInputBits  = 44;
constexpr unsigned kOutputBits = 35;
constexpr char     kCtrlScope[] = "bhiclk_cosim.ctrl";

static_assert(std::is_same<std::remove_reference_t<decltype(Vbhiclk_cosim::in)>, QData>::value, "in must be 33 to 64 bits");
static_assert(std::is_same<std::remove_reference_t<decltype(Vbhiclk_cosim::out)>, QData>::value, "out must be 33 to 64 bits");

// ------------------------------------------------------------------------------
// Preload backdoor
// ------------------------------------------------------------------------------
// Testbench only. A register named by its path below the ctrl instance is
// written once, before the first clock edge that the run can see.

struct Deposit {
  std::string   path;
  VerilatedVar *variable;
  uint64_t      value;
};

[[noreturn]] void fail(const std::string &message) {
  std::fprintf(stderr, "cosim_shim: %s\n", message.c_str());
  std::fflush(stderr);
  std::exit(1);
}

unsigned width_of(const VerilatedVar &variable) {
  if (variable.udims() != 0)
    return 0;
  return variable.entBits();
}

// A negative value is taken in two's complement and masked to the width
uint64_t parse_value(const std::string &text, unsigned width, const std::string &where) {
  if (text.empty() || text[0] == '+')
    fail(where + ": bad value '" + text + "'");
  errno = 0;
  char *end = nullptr;
  const long long value = std::strtoll(text.c_str(), &end, 0);
  if (errno != 0 || end == text.c_str() || *end != '\0')
    fail(where + ": bad value '" + text + "'");

  const bool fits = width >= 63 ||
                    (value >= -(1LL << (width - 1)) && value < (1LL << width));
  if (!fits)
    fail(where + ": " + text + " does not fit " + std::to_string(width) + " bits");
  const uint64_t mask = width >= 64 ? ~uint64_t{0} : (uint64_t{1} << width) - 1;
  return static_cast<uint64_t>(value) & mask;
}

std::vector<Deposit> read_preload(const std::string &path, VerilatedContext &context,
                                  const std::string &model_name) {
  std::ifstream file(path);
  if (!file)
    fail("cannot read preload file " + path);

  const std::string base = model_name + "." + kCtrlScope;
  if (context.scopeFind(base.c_str()) == nullptr)
    fail("no scope " + base + " (build with --public-flat-rw)");

  std::vector<Deposit> deposits;
  std::string line;
  for (unsigned number = 1; std::getline(file, line); ++number) {
    const std::string where = path + ":" + std::to_string(number);
    const auto comment = line.find('#');
    if (comment != std::string::npos)
      line.erase(comment);

    std::istringstream fields(line);
    std::string name, text, extra;
    if (!(fields >> name))
      continue;
    if (!(fields >> text) || (fields >> extra))
      fail(where + ": expected 'path value'");

    const auto dot = name.rfind('.');
    const std::string scope_name = dot == std::string::npos ? base : base + "." + name.substr(0, dot);
    const std::string leaf = dot == std::string::npos ? name : name.substr(dot + 1);
    const VerilatedScope *scope = context.scopeFind(scope_name.c_str());
    if (scope == nullptr)
      fail(where + ": unknown instance in " + name);
    VerilatedVar *variable = scope->varFind(leaf.c_str());
    if (variable == nullptr)
      fail(where + ": unknown register " + name);
    if (!variable->isPublicRW())
      fail(where + ": " + name + " is not writable");

    const unsigned width = width_of(*variable);
    if (width == 0 || width > 64)
      fail(where + ": " + name + " is not a plain vector of 64 bits or fewer");
    const uint64_t value = parse_value(text, width, where + ": " + name);

    deposits.push_back({name, variable, value});
  }
  if (deposits.empty())
    fail("preload file " + path + " names no register");
  return deposits;
}

void deposit(const Deposit &entry) {
  void *data = entry.variable->datap();
  switch (entry.variable->vltype()) {
    case VLVT_UINT8:  *static_cast<CData *>(data) = static_cast<CData>(entry.value); break;
    case VLVT_UINT16: *static_cast<SData *>(data) = static_cast<SData>(entry.value); break;
    case VLVT_UINT32: *static_cast<IData *>(data) = static_cast<IData>(entry.value); break;
    case VLVT_UINT64: *static_cast<QData *>(data) = static_cast<QData>(entry.value); break;
    default: fail(entry.path + ": unsupported storage type");
  }
}

uint64_t current(const Deposit &entry) {
  const void *data = entry.variable->datap();
  switch (entry.variable->vltype()) {
    case VLVT_UINT8:  return *static_cast<const CData *>(data);
    case VLVT_UINT16: return *static_cast<const SData *>(data);
    case VLVT_UINT32: return *static_cast<const IData *>(data);
    default:          return *static_cast<const QData *>(data);
  }
}

// ------------------------------------------------------------------------------
// Session
// ------------------------------------------------------------------------------

struct Session {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vbhiclk_cosim>    model;
  std::vector<Deposit>              preload;
  bool                              started  = false;
  uint64_t                          reported = 0;
};

Session *session_of(co_info *info) {
  return static_cast<Session *>(info->handle);
}

// Verilator is two-state, so an unknown input keeps the bit's last value
void accept_input(co_info *info, unsigned int index, Digital_t *value) {
  if (index >= kInputBits || value->state == UNKNOWN)
    return;

  QData &in = session_of(info)->model->in;
  const uint64_t mask = uint64_t{1} << index;
  in = (value->state == ONE) ? (in | mask) : (in & ~mask);
}

// The first eval takes the inputs at their t = 0 values, so any edge that the
// start values make acts before the preload. The second eval then sees the
// preloaded state with no edge and only settles the logic between flops.
void start(Session *session) {
  session->model->eval();
  if (!session->preload.empty()) {
    for (const auto &entry : session->preload)
      deposit(entry);
    session->model->eval();

    // A later line for the same register overrides an earlier one
    std::map<std::string, const Deposit *> last;
    for (const auto &entry : session->preload)
      last[entry.path] = &entry;
    for (const auto &[path, entry] : last)
      if (current(*entry) != entry->value)
        fail(path + " changed in the settling eval, so an edge acted on the preload");
  }
  session->started = true;
}

// d_cosim starts every output at ZERO, so only changes are reported
void step(co_info *info) {
  Session *session = session_of(info);
  if (!session->started)
    start(session);
  else
    session->model->eval();

  const uint64_t out = session->model->out & ((uint64_t{1} << kOutputBits) - 1);
  uint64_t changed = out ^ session->reported;
  for (unsigned bit = 0; changed != 0; ++bit, changed >>= 1) {
    if (changed & 1) {
      Digital_t value = {((out >> bit) & 1) ? ONE : ZERO, STRONG};
      info->out_fn(info, bit, &value);
    }
  }
  session->reported = out;
}

void cleanup(co_info *info) {
  Session *session = session_of(info);
  if (session == nullptr)
    return;
  session->model->final();
  delete session;
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  auto *session = new Session;
  session->context = std::make_unique<VerilatedContext>();

  // Start every flop at one. A two-state model that starts at zero never sees
  // the falling edge of its asynchronous reset, so it would keep zeros until
  // the first clock instead of its reset values.
  session->context->randReset(1);
  session->model   = std::make_unique<Vbhiclk_cosim>(session->context.get());

  // Inputs start low, so a bit that d_cosim never reports reads low and not
  // as the reset pattern of ones.
  session->model->in = 0;

  // sim_args: an optional preload file
  if (info->sim_argc > 1)
    fail("sim_args takes one preload file at most");
  if (info->sim_argc == 1)
    session->preload = read_preload(info->sim_argv[0], *session->context, session->model->name());

  info->handle      = session;
  info->in_count    = kInputBits;
  info->out_count   = kOutputBits;
  info->inout_count = 0;
  info->in_fn       = accept_input;
  info->step        = step;
  info->cleanup     = cleanup;
  info->method      = After_input;
}
