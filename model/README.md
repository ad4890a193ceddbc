# bhiclk loop model

## 1 Design

The loop model is an event-driven simulator of bhiclk built around the
Verilated bhiclk_ctrl. The logic is never rewritten in C++. Every analog block
is a table measured on transistors at the corner by benches/model.sh, so the
model of one corner is the logic of the project plus the tables of that
corner.

Time advances from event to event. The events are the rising and falling
edges of ref, the div4, div8 and fb edges that the divider derives from the
integrated ring phase, the TDC decision before each falling ref edge, and the
ends of proportional kicks and hop transients. The ring frequency is constant
between events and is updated whenever the logic's outputs or the
temperature change.

The equations of the loop are kept together in equations.h. The table gives
each block and how it enters the model.

| Block | Table | Use in the model |
|---|---|---|
| Ring and DAC | ring.tbl | f(band, code, T), ln f linear in ln Ictl between codes, Ictl linear in code, ln f linear in T |
| Divider | blocks.tbl | div4, div8 and fb delays after the ring edge |
| PFD, pump and V2I | kick.tbl | fb moved by one PFD pulse against t_fb − t_ref, at both window edges and both temperature ends, spread as a frequency pulse |
| TDC | tdc.tbl | thermometer count and range flags against t_fb − t_ref, with the tristate memory of the front; the trim count while tdc_trim is high |
| Band hop | hop.tbl | fb moved by the transient of a hop in each direction, beyond the ideal frequency step |

The kick and hop spreading times (5 ns and 10 ns) and the bias settling time
(the 1.3 µs start-up budget) are model settings, not measurements.

Each kick curve is used relative to its own value at zero error, so a PFD
pulse at zero error moves nothing in the model. The kick deck misread its
reference edge when a meas start fell inside that edge, which offset every
lane of a deck equally (51 ps at tt, -40 °C and code 98 in the sign-off run
of the previous version, against about 3 ps on the other curves) and put the
tt model's lock point near +90 ps. The deck now measures such an edge again,
and a rerun of that deck reads 2.2 ps at zero error. The small static kick
of the PFD's reset pulse that remains is left out, so the model's static
phase error omits it.

## 2 Use

`make model-build` builds build/model/bhiclk_model, the unit tests
build/model/model_test and the library build/model/libbhiclk_model.a, whose
interface is loop.h and scenarios.h. The commands are listed below.

| Command | Result |
|---|---|
| `run --tables DIR [--preload FILE] [--ki N]` | figures of the model bench |
| `step --tables DIR --series FILE [--step-ps 300] [--entry-ps E] [--cycles 12] [lock options]` | phase-error series after a ref delay, from lock |
| `freqstep --tables DIR --series FILE [--lsb 0.3] [--cycles 40] [lock options]` | phase-error series after a ring frequency step |
| `compare --model FILE --transistor FILE [--cycles 12] [--first 0]` | model_error_pct over `cycles` entries from entry `first` |
| `ringinfo --ring FILE --temp T` | lock band and code, and the neighbour band's code, from the ring table |
| `nominal --out DIR` | the architecture's target tables, for tests |

The lock options are `--band`, `--code`, `--fraction` (10 bits), `--trim`
(sixteenths of a TDC step) and `--ki`, each defaulting to the lock state that
the ring table gives. The ring is offset so that the given band, code and
fraction are exactly 800 MHz, and the start is the logic's lock-state
template (tb/lock_state.preload) written through Verilator's public signals.
A series file holds one `cycle error_ps` pair a line, cycle 0 being the first
compare after the step and the error t_fb − t_ref.

With `--entry-ps`, the model is started from a measured entry error rather
than from the planned step alone. The model runs eight cycles in lock, and
the ref delay is then resized until the first compare reads the given entry
(within 0.05 ps). The fb edge of that compare is already under way when the
delayed ref edge arrives, so a single rerun lands on it. The loop bench
passes the step run's measured entry, which includes the entry miss of the
transistor run (about -28 ps at every corner in the sign-off run), and
compares the first 12 compares, entry 0 among them, as the metric was
designed with a model started on the planned step.

`bash benches/model.sh --tables-only DIR`, run with the sign-off environment
of a corner, writes the tables of that corner and stops. The loop bench
writes its own smaller set for the step (section 3).

## 3 Loop bench tables

benches/loop.sh makes a smaller table set in its own folder (model/tables),
only for the step at the corner temperature. The table lists where each
table comes from.

| Table | Source in the loop bench |
|---|---|
| ring.tbl | the fit run, every band at codes 75, 107 and 139, with Ifixed from an operating point added to the DAC and V2I current |
| kick.tbl | the kick lanes of benches/model_kick.sp at the corner temperature, in the preset band and code |
| tdc.tbl | the TDC bench at the corner, as in the model bench |
| blocks.tbl | K from the fit, the divider delays from the hold run, the TDC latency and trim code from the TDC bench |

It has no hop.tbl, so a band change in the step would throw.

## 4 Figures

The model bench prints the loop parameters at the lock state (beta at the
corner and at both temperature ends, eps, the DAC step, the TDC step and
offset, 1/alpha, damping, bandwidth, the delta-sigma phase quantum), the
deterministic jitter from 10 kHz to 25 MHz over eight fractions with device
noise absent, the cold start to lock, and the temperature ramp from each
end. Every figure is from the model.
