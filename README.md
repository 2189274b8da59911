# indigo-redox

indigo-redox is a power-gated, one-channel amperometric front end for an
electrochemical biosensor, on IHP SG13G2 with sg13_hv devices for every analog
block and sg13g2_stdcell logic at 1.2 V. A potentiostat holds the working
electrode (WE) at VREF and the reference electrode (RE) at VREF minus the
commanded cell potential. The WE current is integrated on Cint, read by
correlated double sampling in an offset-compensated gain stage and held by a
sample-and-hold with a PMOS source follower. Full scale is ±500 nA at a
100 kHz conversion rate, from a 3.2 MHz clock.

```
 VSRC ─►[VSRC buffer]─R1─┐                             cell: CE=RE ─Rs─ N ─┬─Cdl─┬─ WE
 RE ─►[RE buffer]────R2─┴─►[ctrl amp]─►[CE switch]─► CE                   └─Rct─┘
 WE ◄─►[integrator OTA + Cint, RST]─►(park)─►[CDS: Cin, Cf, AZ, OTA2]─►[S&H + PMOS follower]─► VOUT
 CLK, PD ─►[sequencer, DVDD]─► level shifters ─► switches            VALID ◄─ sequencer ◄─ BIAS_OK
 PD ─►[beta-multiplier bias]─► reference currents to every block, BIAS_OK
```

Cin is parked on the CDS output while the integrator is reset, so its charge
returns through the CDS amplifier and never through the VREF pin.

The conversion result is VOUT - VOUT_REF. VOUT_REF comes from a replica of
the hold follower, at the same current density, with its gate on VREF, so
the follower's Vsg and its drift with process and temperature drop out of
the result.

A supply monitor compares a divider of AVDD with VREF and raises AVDD_OK
above about 2.86 V, with about 90 mV of hysteresis. The sequencer raises
BIAS_EN a few ticks after PD is released, which starts the bias and the
monitor, and closes the loop only once BIAS_OK and AVDD_OK are both high.
If either falls, the loop and every switch open and VALID clears, with the
bias left on, and the wake-up runs again once both are back. With PD high
or DVDD absent every switch is open, CE is high impedance and the bias and
the monitor are off: each level shifter drives its enable low and its
complement high within 3.2 us of the fall of DVDD (`level_shifter` in the
clean-clone CI run of commit 5cf84be, on the schematic at every corner and at
AVDD 3.0 and 3.6 V).

A current beyond full scale, such as the Cdl charge of a fast step of E,
trips a window comparator on the integrator output at about 0.65 V from
VREF. The sequencer then returns the readout to its reset state, where the
integrator OTA holds WE at VREF in unity gain, until the next RST-opening
tick after the over-range has gone. VALID stays low for every conversion
that saw over-range, except when the over-range begins within the comparator
synchroniser's delay before S2. It then reaches the sequencer after VALID has
risen with that conversion, and VALID clears during it. VALID returns after
two clean conversions, as at wake-up.

## Results

The figures below are the worst over the corners (tt 3.3 V 27 C, ss 3.0 V
0 C with wcs passives, ff 3.6 V 85 C with bcs passives), from the
clean-clone CI run of commit 5cf84be on 2026-12-26 (`.ci/run`, which runs
`make check`). Every analog block is transistors. The integrator core is
its extracted layout, which Magic extracts from
`build/gds/indigo_integrator_core.gds`, and every other block is its
schematic. The noise and the model's agreement come from the behavioural
model, fitted by the `model` bench of the same run from block runs at each
corner. The long records run outside CI (`make records`). Their figures
come from their last run, in the clean-clone CI run of commit aff21e5,
which predates the supply monitor, the level shifters' safe state and
VOUT_REF, so `make stale` names every one of them (`doc/records.md`). The
1 ms ramp wake-up was run again by hand on the sources of commit a65f8aa,
with the supply monitor.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| channel_typ, triangle record | 0.5 %FS | 0.0230 %FS | tt | transistors |
| channel, +-500 nA with ripple | 0.5 %FS | 0.0194 %FS | ss | transistors |
| linearity, readout wrapper | 0.5 %FS | 0.0102 %FS | ss | transistors |
| supply rejection at 100 nA, 16 phases | 2.5 nA | 1.11 nA | ff, ripple phase 0 | transistors |
| cell potential error | 15 mV | 0.721 mV | ss | transistors |
| cell potential error, 30 mismatch samples | 15 mV | 3.62 mV | tt, sample 2 | transistors |
| potentiostat loop phase margin | 50 deg min | 74.8 deg | ff, Cdl 1 nF, in reset | transistors |
| wake-up, PD release to VALID | 50 us | 46.2 us | ss | transistors |
| wake-up, first held output | 1 %FS | 0.136 %FS | ss | transistors |
| wake-up at ff with wcs passives, PD release to VALID | 50 us | 46.2 us | ff_wcs | transistors |
| wake-up at ff with wcs passives, first held output | 1 %FS | 0.341 %FS | ff_wcs, E = -0.5 V first | transistors |
| wake-up in a 100 us AVDD ramp, AVDD in range to VALID | 50 us | 29.8 us | tt | transistors |
| wake-up in a 100 us AVDD ramp, first held output | 1 %FS | 0.0192 %FS | tt | transistors |
| wake-up in a 100 us AVDD ramp, VALID while BIAS_OK or AVDD_OK is low | 0 | 0 | tt | transistors |
| AVDD current with PD asserted | 200 nA | 24 nA | ff | transistors |
| active AVDD current | 1.4 mA | 1.32 mA | tt | transistors |
| noise, 1 to 100 Hz, estimate without the bias generator's noise | 150 pA | 133 pA | ff | model |
| model's gain against the transistors' | 1 % | 0.241 % | ss | model and transistors |
| RE buffer phase margin | 50 deg min | 70.9 deg | ff | transistors |
| integrator phase margin, CE from the potentiostat | 50 deg min | 73.5 deg | ff, Cdl 100 pF, in reset | transistors |
| CDS stage phase margin | 50 deg min | 70.4 deg | ff, auto-zero | transistors |
| bias start-up after PD release | 10 us | 0.275 us | ss | transistors |
| bias start-up after a 1 us AVDD ramp | 10 us | 0.0135 us | ss | transistors |
| bias start-up after a 1 ms AVDD ramp | 10 us | 0 us | tt | transistors |
| bias start-up after a 10 ms AVDD ramp | 10 us | 0 us | tt | transistors |
| BIAS_OK high after PD release or a ramp | 10 us | 1.85 us | ss | transistors |
| BIAS_OK margin over the outputs | 0 us min | 0.998 us | ff | transistors |
| over-range trip above VREF | 0.56 to 0.9 V | 0.623 V | ff | transistors |
| over-range trip below VREF | 0.56 to 0.9 V | 0.649 V | ff | transistors |
| supply monitor rising trip | 2.75 to 2.95 V | 2.86 V | ff | transistors |
| supply monitor rising trip, 30 mismatch samples | 2.75 to 2.95 V | 2.87 V | tt, sample 6 | transistors |
| supply monitor hysteresis | 50 mV min | 90.4 mV | ss | transistors |
| supply monitor current, enabled | 10 uA | 3.08 uA | ff | transistors |
| supply monitor current, off | 10 nA | 0.0591 nA | ff | transistors |
| BIAS_EN to AVDD_OK with AVDD in range | 3 us | 0.506 us | ss | transistors |
| highest AVDD_OK with AVDD under the trip | 0.1 V | under 0.001 V | ss | transistors |
| AVDD current, DVDD absent | 200 nA | 31.3 nA | ff | transistors |
| highest enable, DVDD absent | 300 mV | under 0.001 mV | ff | transistors |
| lowest complement below AVDD, DVDD absent | 300 mV | under 0.001 mV | ff | transistors |
| CE pin current, CE at VREF +-0.5 V, DVDD absent | 10 nA | 0.466 nA | ff | transistors |
| VALID before DVDD is removed while converting | 0.6 V min | 1.20 V | tt | transistors |
| AVDD current 20 us after DVDD is lost while converting | 200 nA | 77.2 nA | tt | transistors |
| highest enable 25 us after that loss | 300 mV | under 0.001 mV | tt | transistors |
| lowest complement below AVDD 25 us after that loss | 300 mV | 0.035 mV | tt | transistors |
| CE current into the cell 20 us after that loss | 10 nA | 0.0433 nA | tt | transistors |
| zero of VOUT - VOUT_REF, move from 0 to 85 C, input-referred | 2 nA | 0.0664 nA | ff | transistors |
| S&H zero move from 0 to 85 C | -0.15 to 0.15 mV | under 0.001 mV | ff | transistors |
| level shifter delay into 50 fF | 3 ns | 2.38 ns | ss, AVDD 3.0 V | transistors |
| level shifter swing | 99 % min | 100 % | tt, AVDD 3.0 V | transistors |
| level shifter out after DVDD is lost | 300 mV | under 0.001 mV | ff, AVDD 3.6 V | transistors |
| level shifter outb below AVDD after DVDD is lost | 300 mV | under 0.001 mV | tt, AVDD 3.0 V | transistors |
| level shifter out after an AVDD ramp without DVDD | 300 mV | 0.0105 mV | ff, AVDD 3.6 V | transistors |
| level shifter outb below AVDD after that ramp | 300 mV | 0.306 mV | ss, AVDD 3.6 V | transistors |
| ripple at CE and RE | 42 uV | 26.7 uV | ff | transistors |
| ripple at WE | 31 uV | 28.6 uV | ss | transistors |
| S&H gain | 0.97 min | 0.9986 | ss | transistors |
| S&H gain flatness | 0.1 % | 0.0473 % | ss | transistors |
| sequencer testbench failures | 0 | 0 | RTL | Icarus |
| sequencer reset test, unknown outputs | 0 | 0 | RTL | Icarus |
| sequencer setup slack, slow and fast, 5% derate | 0 ns min | 199.2 ns | 4 MHz clock | OpenROAD flow |
| sequencer hold slack, slow and fast, 5% derate | 0 ns min | 0.111 ns | 4 MHz clock | OpenROAD flow |
| sequencer routing violations | 0 | 0 | routed | OpenROAD flow |
| memory of the previous conversion | 0.25 % | 2.39 % (missed) | ff | records, aff21e5 |
| step of E, cell potential after 50 us | 15 mV | 0.81 mV | ss | records, aff21e5 |
| step of E, held output after 50 us | 1 %FS | 0.40 %FS | ss | records, aff21e5 |
| wake-up in a 1 ms AVDD ramp, first held output | 1 %FS | 1.64 %FS (missed) | tt | record run by hand, a65f8aa |

The S&H zero offset, VOUT - VOUT_REF with the held input at VREF over 30
mismatch samples at tt, is reported without a limit and reads -2.54 to
3.02 mV.

The stretch rows read as follows. The noise estimate misses 60 pA at every
corner (109.4 to 132.6 pA). The channel error at Cdl 100 pF reads
0.18 %FS at tt against 0.5 %FS, and at 10 nF it reads 25.6 %FS, because
each reset disturbance relaxes with Rs Cdl = 10 us (records of commit
aff21e5).

The drawn integrator core measures 267.4 um by 296.1 um (79,189 um²,
`indigo_integrator_core.area_um2`), and its configuration,
`signoff/indigo_integrator_core.toml`, ended in `SIGNOFF PASS` in the same
run: DRC clean, LVS matched, extracted, and the planted Cint fault caught by
LVS. `layout/latchup.py` finds no part of the core's N+ active more than
14.1 um from a substrate tie, against the 20 um of latch-up rule LU.b, on
the layout (Integrator core layout, Results).

The channel's configuration holds the other three planted faults: a
start-up device left out of the bias, the non-overlap of SH and RST removed
from the sequencer, and the summing resistors R1 and R2 drawn ten times too
long, which the model's noise catches at 184.0 to 205.7 pA over the
corners.

The DVDD current with PD asserted, reported without a limit, is at least
2.2 to 4.9 uA with CLK running and the sequencer as its synthesised kit
cells, because PD resets the flip-flops but does not stop their clock. These
are lower bounds, because the power-down deck integrates with gear and
steps of up to 100 ns, which under-read the charge of the clock edges. With CLK
stopped it is 2.0 nA at ss to 1.26 uA at ff. The conversion gain in the
channel record was -0.756 mV/nA at tt, -0.687 at ss and -0.838 at ff,
because Cint follows the capacitor corner. Each window that holds a corner
of the command, and the next window after it, are settling conversions,
printed apart and not held to the row. They read up to 36 %FS in the
triangle record and 46 %FS in the channel record, because the cell current
lags the replica by the potentiostat's closed-loop response.

`doc/datasheet.rst` gives the pins, the wake-up sequence, the over-range
behaviour, the gain at each corner, the accuracy over the electrode range,
the currents, the noise and the area, with plots in `doc/plots/`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply; without it every switch is open, CE is high impedance and the bias is off |
| VSS | ground | 0 V | common ground |
| CE | output | AVDD | counter electrode drive, high impedance until the loop is closed |
| RE | input | AVDD | reference electrode sense |
| WE | inout | AVDD | working electrode, held at VREF |
| VSRC | input | AVDD | cell command, E = V(WE) - V(RE) = V(VSRC) - V(VREF) |
| VREF | input | 1.25 V | external quiet reference, gates only |
| VOUT | output | AVDD | held output, falls by about 0.76 mV for each nA that leaves WE |
| VOUT_REF | output | AVDD | zero-current level of VOUT from a replica of the hold follower; the result is VOUT - VOUT_REF |
| CLK | input | DVDD | 3.2 MHz master clock |
| PD | input | DVDD | power-down, active high, also the sequencer's only reset; must be high while DVDD rises |
| VALID | output | DVDD | high while VOUT holds a settled conversion, low while AVDD is out of its range |

## Commands

Two commands do all the set-up on a fresh machine:

| Command | What it runs |
|---|---|
| `make typ` | the whole channel at typical: the triangle record on transistors with the sequencer acting |
| `make check` | what CI runs: the sequencer, gate netlist and layout builds, the pytest suite, and `signoff run` on the three configurations side by side, `signoff/indigo_redox.toml` (every row of the specification and the block rows), `signoff/indigo_integrator_core.toml` (the drawn core) and `signoff/indigo_redox_crossings.toml` (whole-channel rows at crossings beyond the three corners) |

`make build` compiles the sequencer RTL for ngspice's d_cosim, synthesises
it with the flow's own synthesis step into kit cells for the power-down
bench, and draws the integrator core. `make layout` draws the core alone,
`make drc` runs signoff's DRC on it and the latch-up check of every part of
its N+ active (`layout/latchup.py`), `make lvs` compares it, `make pex-sim`
runs the linearity bench on its extracted netlist at tt, and `make plot`
redraws its image.
`make corners` runs every row of the channel's configuration at its corners,
and `make mismatch` the 30-sample run of the cell potential. `make logic`
runs the sequencer testbench, the Icarus reset test and the OpenROAD flow,
and `make logic-gates` runs the same testbench on the synthesised netlist
with the kit cells' Verilog models, which `make check` does too.

`make model` fits the behavioural model at tt, ss and ff from block runs
and a short transistor conversion, and writes
`indigo_redox/model_parameters.json`. The model then answers from that file:

```
python -m indigo_redox.model --corner ss --fs 1e5 --iin 1e-7
```

prints the held output, each error term and the noise at that corner and
conversion rate. It refuses an unknown corner, a rate that the frame can't
make and a current beyond full scale. `make cv` runs a cyclic-voltammetry
record of one whole cycle on the model (E over +-0.5 V at 100 mV/s, a
surface-bound couple on the Randles cell) and plots it. `make records` runs
the long whole-channel records outside CI (the wake-up in a 1 ms AVDD ramp,
the step of E, the memory and the electrode range) and writes their table
to `doc/records.md`, misses included, with the digest of the sources each
record ran on beside it. `make stale` (and `make check`, after the pending
list) names every record whose sources have changed since, or that has no
digest yet. `make plots` redraws the datasheet's
plots from the last `make check`, and `make noise-check` runs the seeded
transient cross-check of the noise estimate at tt. `make pending` prints
what is not met.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 (iverilog, vvp, libvvp for d_cosim) | the sequencer in the channel benches, its testbench and reset test |
| OpenROAD flow scripts in `$FLOW_HOME`, with Yosys and OpenROAD | the sequencer's synthesis, place and route and timing |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | hv MOS, rppd, cap_cmim, cparasitic, the standard cells and their Liberty |
| Python 3.11 with numpy, scipy, matplotlib and pytest | the measurement code, the model, the plots and their tests |
| KLayout Python module (`$PYTHON_EXE`) | draws the integrator core from the PDK's PCells, and its image, and measures each part of its N+ active from the substrate ties for latch-up rule LU.b |
| Magic, netgen and KLayout DRC | the core's extraction, LVS and DRC, run by signoff |

`.ci/run` installs the Python packages from `requirements.txt` and checks
that the other tools are present.

## Run time

`make check` took 4,477 s (75 minutes) in the clean-clone CI run of commit
5cf84be on 8 cores, and the whole of `.ci/run` about 4,480 s. That is within
the 120 minutes that CI allows and over the 30 minutes that it aims at. The
channel's rows took 4,040 s and its three planted faults 403 s after them.
The core's configuration ran beside them and took 115 s for its rows, and
the crossings' three wake-up runs, one after another on one core, 2,547 s.
Each ripple run at tt and ff took 6 to 30% longer there, at abstol 10 pA,
than in the clean-clone CI run of commit 8152c65 at 100 pA, in which the
four runs at ss stopped early and left their cores free (design notes,
Benches). Before the core's tie columns, the clean-clone CI runs of commits
6263977 and 42503f1 took 3,986 s and 2,898 s for `make check`, that of
commit d0c84d1 3,390 s, and at commit c34e3b1, before the safe-state,
supply-monitor and output-zero benches, `make check` took 2,782 s.

On the same machine `make check` at commit c6383f1 took 2,880 s, and the
clean-clone CI run of commit 53c713f, on the machine of that session, took
2,333 s for the same runs, so the time follows the machine. The channel's
decks add up to about 17,900 s of one core there, 6,100 s of it the twelve
ripple runs, so eight cores cannot end the locked rows in 30 minutes
without shorter benches. Two changes that shortened the ripple and the
channel benches moved their figures and were withdrawn, and trapezoidal
integration stopped the wake-up at ff (design notes, Benches). A machine
with two cores would need nearly three hours, beyond the 120
minutes that CI allows.

The long records run outside CI (`make records`). The triangle record of
channel_typ is one period at 5 kHz, 20 conversions, and the power-down
bench runs its clock only over the window where the DVDD current is read,
because the sequencer is some 2,000 kit transistors there (design notes,
Benches and Sequencer flow and gate netlist). KLU solves every
whole-channel deck, steps of up to 100 ns are allowed between edges, and
each ripple square runs only through its own segment. The core is drawn in
wide fingers, because Magic writes one transistor for each drawn finger,
and 325 extracted transistors had doubled the time of every whole-channel
run (design notes, Integrator core layout).

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the datasheet, each figure with its source |
| `doc/records.md` | the last table of the long records, generated by `make records` |
| `doc/records.digests.json` | the digest of the sources each record ran on, generated with `doc/records.md` |
| `doc/design_review.rst` | the review of the plan, with the test or run that covers each finding |
| `doc/design_notes.rst` | each design failure met, with its cause and fix |
| `doc/noise_check.rst` | the seeded transient check of the noise estimate at tt |
| `doc/integrator_core_layout.rst` | the drawn integrator core, its floorplan, matching and results |
| `doc/crossings.rst` | the block benches at the crossing corners, run outside CI |
