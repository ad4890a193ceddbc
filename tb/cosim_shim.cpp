// ------------------------------------------------------------------------------
// cosim_shim.cpp   d_cosim entry points for the Verilated wrapper
// ------------------------------------------------------------------------------

#include <cstdint>
#include <memory>
#include <type_traits>

#include "verilated.h"
#include "Vbhiclk_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// The shim that ships with ngspice shifts a plain int by the bit index, which
// breaks on vectors wider than 32 bits and reverses the bit order. This one
// maps d_cosim index k to bit k of the 44-bit input and 35-bit output vectors.

namespace {

constexpr unsigned kInputBits  = 44;
constexpr unsigned kOutputBits = 35;

static_assert(std::is_same<std::remove_reference_t<decltype(Vbhiclk_cosim::in)>, QData>::value, "in must be 33 to 64 bits");
static_assert(std::is_same<std::remove_reference_t<decltype(Vbhiclk_cosim::out)>, QData>::value, "out must be 33 to 64 bits");

struct Session {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vbhiclk_cosim>    model;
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

// d_cosim starts every output at ZERO, so only changes are reported
void step(co_info *info) {
  Session *session = session_of(info);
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

  info->handle      = session;
  info->in_count    = kInputBits;
  info->out_count   = kOutputBits;
  info->inout_count = 0;
  info->in_fn       = accept_input;
  info->step        = step;
  info->cleanup     = cleanup;
  info->method      = After_input;
}
