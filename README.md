# Hawq

Hawq is a quadrature injection-locked clock multiplier for the receive side of
a four-lane 8 Gb/s serial link, on the ASAP7 predictive FinFET kit at 0.7 V.
A forwarded reference of 400 to 600 MHz is multiplied by 8 into four phases at
3.2 to 4.8 GHz (4.0 GHz nominal) for the lanes' half-rate samplers. The output
comes from a two-stage differential ring that is injection locked by one short
pulse per reference period. The pulse goes into the I half or the Q half of the
ring, in either polarity, which selects the quadrant of the output phase, so
each quadrant of deskew needs only the linear middle of the ring's detuning
curve. A matched replica ring, locked to the reference by a bang-bang loop,
carries the main ring along with voltage and temperature drift and clocks the
logic.

## Block diagram

Every box except the logic is a hand-written SPICE cell in `cells/`; the top
netlist `netlist/hawq.sp` connects them.

```
 refp/refn --> [refbuf] --ref--+--> [pulsegen] --inj_ip/in/qp/qn--> [ring (main)] --ip/in/qp/qn--> [outbuf x4] --> ck0 ck90 ck180 ck270
                               |        |  pck (pulse centre)         |        |tap (I or Q half)     (40 fF lane load each)
                               |        +---------------------------> [bbpd B] <-+
                               |                                          | dec_main
                               |                                   [div8 main] --> ckword --+
                               +--> [bbpd A] <-- ckl -- [div8 rep] <-- [ring (replica)]     |
                               |         | dec_rep         |                                |
  [bias] --> nbias (rings,     |         v                 v  ckl (logic clock)             |
              pulsegen)        +--ref--> [ logic: window counters, bang-bang loop, base-code  <--+
                                            path, lock and loss-of-reference detection ]
                                            | band, code and detune of each ring, quad, inj_en, det_sel
```

## Results

RESULTS_TABLE

## Tools and commands

The project needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Yosys
with `read_slang`, OpenSTA (`sta`), the ASAP7 kit under `$PDK_ROOT` and the
stock OpenROAD flow's ASAP7 platform under `$FLOW_HOME`, and `signoff`, the
project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every miss stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | Sets up the Python environment, runs the closed loop at tt (`signoff sim signoff/hawq.toml loop --corner tt`) and writes `doc/plots/lock_tt.png` |
| `make test` | Sets up the Python environment and runs what CI runs: pytest, `signoff run signoff/hawq.toml`, then prints `signoff/pending` and the CPU time of each bench and corner |

Both commands create `.venv` with NumPy, SciPy, cocotb, pytest and Matplotlib
from PyPI. CI calls `.ci/run`, which checks the tools and runs `make test`.

## Repository

| Path | Contents |
|---|---|
| `cells/` | Leaf cells: `refbuf`, `pulsegen`, `ring`, `div8`, `bbpd`, `bias`, `outbuf` |
| `netlist/hawq.sp` | Top netlist of the analog part |
| `rtl/` | Logic in SystemVerilog, top module `hawq_logic` |
| `benches/` | Sign-off benches (`osc.py`, `loop.py`), the cosimulation wrapper and the logic power script |
| `hawq/` | Measurement code used by the benches |
| `behav/` | Behavioural stand-ins of the cells, used to close the first loop |
| `tests/` | pytest tests of the measurement code, and the logic's self-checking testbench |
| `signoff/` | Sign-off configuration, locked limits and the list of open items |
| `doc/` | Design review table, design notes and plots |
