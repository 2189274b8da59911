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

A current beyond full scale, such as the Cdl charge of a fast step of E,
trips a window comparator on the integrator output at about 0.65 V from
VREF. The sequencer then returns the readout to its reset state, where the
integrator OTA holds WE at VREF in unity gain, until the next RST-opening
tick after the over-range has gone. VALID stays low for every conversion
that saw over-range and returns after two clean conversions, as at wake-up.

## Results

The figures below are the worst over the corners (tt 3.3 V 27 C, ss 3.0 V
0 C with wcs passives, ff 3.6 V 85 C with bcs passives). Every analog block
is transistors. The integrator core is its extracted layout, which Magic
extracts from `build/gds/indigo_integrator_core.gds`, and every other block
is its schematic. The figures come from the clean-clone CI run of commit
aff21e5 on 2026-12-23 (`.ci/run`, which runs `make check`, ended with exit
0). Of its three configurations, the core's ended in `SIGNOFF PASS`, and the
channel's and the records' in `SIGNOFF OPEN`, every failure standing in
`signoff/pending`. No figure comes from the behavioural model except the
noise estimate, which the `model` bench computes from .noise runs.

| Row | Limit | Worst | Where | Configuration |
|---|---|---|---|---|
| channel_typ, triangle record | 0.5 %FS | 0.039 %FS | tt | channel |
| channel, +-500 nA with ripple | 0.5 %FS | 0.018 %FS | ff | channel |
| linearity, readout wrapper | 0.5 %FS | 0.0079 %FS | ss | channel |
| supply rejection at 100 nA, 16 phases | 2.5 nA | 1.27 nA | ff, ripple phase 0 | channel |
| memory of the previous conversion | 0.25 % | 2.39 % (missed) | ff | records |
| step of E, cell potential after 50 us | 15 mV | 0.81 mV | ss | records |
| step of E, held output after 50 us | 1 %FS | 0.40 %FS | ss | records |
| cell potential error | 15 mV | 0.72 mV | ss | channel |
| cell potential error, 30 mismatch samples | 15 mV | 2.44 mV | tt | channel |
| potentiostat loop phase margin | 50 deg | 74.9 deg | ff, Cdl 1 nF, in reset | channel |
| wake-up, PD release to VALID | 50 us | 41.2 us | ss | channel |
| wake-up, first held output | 1 %FS | 0.63 %FS | ss | channel |
| wake-up in a 1 ms AVDD ramp, AVDD in range to VALID | 50 us | 0 us | tt | records |
| wake-up in a 1 ms AVDD ramp, first held output | 1 %FS | 25.4 %FS (missed) | tt | records |
| wake-up in a 1 ms AVDD ramp, VALID while BIAS_OK is low | 0 | 0 | tt | records |
| AVDD current with PD asserted | 200 nA | 74.7 nA | ff | channel |
| active AVDD current | 1.4 mA | 1.31 mA | tt | channel |
| noise, 1 to 100 Hz, estimate | 150 pA rms | 129.6 pA | ff | channel |
| RE buffer phase margin | 50 deg | 70.9 deg | ff | channel |
| integrator phase margin, CE from the potentiostat | 50 deg | 73.5 deg | ff, Cdl 100 pF, in reset | channel |
| integrator phase margin, extracted core | 50 deg | 73.5 deg | ff, Cdl 100 pF, in reset | core |
| CDS stage phase margin | 50 deg | 70.4 deg | ff, auto-zero | channel |
| bias start-up, PD release and AVDD ramps of 1 us, 1 ms and 10 ms | 10 us | 0.27 us | ss | channel |
| BIAS_OK high after PD release or a ramp | 10 us | 1.84 us | ss | channel |
| BIAS_OK margin over the outputs | 0 us min | 1.00 us | ff | channel |
| over-range trip from VREF | 0.56 to 0.9 V | 0.62 to 0.65 V | ff | channel |
| level shifter delay into 50 fF | 3 ns | 2.83 ns | ss, AVDD 3.6 V | channel |
| level shifter output after DVDD is lost | 300 mV | 80.8 mV | ss, AVDD 3.0 V | channel |
| sequencer testbench failures | 0 | 0 | RTL | channel |
| sequencer reset test, unknown outputs | 0 | 0 | RTL | channel |
| ripple at CE and RE | 42 uV | 13.3 uV | ff | channel |
| ripple at WE | 31 uV | 26.1 uV | ss | channel |
| S&H gain | 0.97 min | 0.9986 | ss | channel |
| S&H gain flatness | 0.1 % | 0.047 % | ss | channel |

The stretch rows read as follows in the same run. The noise estimate misses
60 pA at every corner (107.5 to 129.6 pA). The channel error at Cdl 100 pF
reads 0.18 %FS at tt against 0.5 %FS, and at 10 nF it reads 25.6 %FS,
because each reset disturbance relaxes with Rs Cdl = 10 us.

The drawn integrator core measures 263.4 um by 296.0 um (78,005 um²,
`indigo_integrator_core.area_um2` from `signoff run
signoff/indigo_integrator_core.toml` in the same run). That configuration
ended in `SIGNOFF PASS`: DRC clean, LVS matched, extracted, the core's
phase margin at least 73.5 deg at ff, and the planted Cint fault caught by
LVS. Its extracted netlist in that run holds 105 MOS instances, one for
each drawn finger.

The DVDD current with PD asserted, reported without a limit, is 182 to
385 nA in the same run. The clock keeps running in the bench, so this
includes the switching of the clock buffer. The conversion gain in the
channel record was -0.757 mV/nA at tt, -0.688 at ss and -0.838 at ff,
because Cint follows the capacitor corner. Each window that holds a corner
of the command, and the next window after it, are settling conversions.
They are printed apart and not held to the row. In the triangle record at
tt they read up to 36 %FS, and in the channel record up to 46 %FS, because
the cell current lags the replica by the potentiostat's closed-loop
response. The replica on the VSRC and VREF pins, printed beside the figure
for comparison, reads 0.186 %FS in the triangle record and up to
0.163 %FS in the channel record.

The model's agreement and the sequencer's timing rows are not measured yet,
because the model's gain term and the OpenROAD flow are not built.
`signoff/pending` lists these, the rows that miss and every other part not
built.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply, up with PD high before PD is released |
| VSS | ground | 0 V | common ground |
| CE | output | AVDD | counter electrode drive, high impedance until the loop is closed |
| RE | input | AVDD | reference electrode sense |
| WE | inout | AVDD | working electrode, held at VREF |
| VSRC | input | AVDD | cell command, E = V(WE) - V(RE) = V(VSRC) - V(VREF) |
| VREF | input | 1.25 V | external quiet reference, gates only |
| VOUT | output | AVDD | held output, falls by about 0.76 mV for each nA that leaves WE |
| CLK | input | DVDD | 3.2 MHz master clock |
| PD | input | DVDD | power-down, active high, also the sequencer reset |
| VALID | output | DVDD | high while VOUT holds a settled conversion |

## Commands

Two commands do all the set-up on a fresh machine:

| Command | What it runs |
|---|---|
| `make typ` | the whole channel at typical: the triangle record on transistors with the sequencer acting |
| `make check` | what CI runs: the sequencer, gate netlist and layout builds, the pytest suite, and `signoff run` on both configurations side by side, `signoff/indigo_redox.toml` (every row of the specification and the block rows) and `signoff/indigo_integrator_core.toml` (the drawn core) |

`make build` compiles the sequencer RTL for ngspice's d_cosim, synthesises
it with the flow's own synthesis step into kit cells for the power-down
bench, and draws the integrator core. `make layout` draws the core alone,
`make drc` and `make lvs` check it, `make pex-sim` runs the linearity bench
on its extracted netlist at tt, and `make plot` redraws its image.
`make corners` runs every row of the channel's configuration at its corners,
and `make mismatch` the 30-sample run of the cell potential. `make logic`
runs the sequencer testbench, the Icarus reset test and the OpenROAD flow.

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
to `doc/records.md`, misses included. `make plots` redraws the datasheet's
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
| KLayout Python module (`$PYTHON_EXE`) | draws the integrator core from the PDK's PCells, and its image |
| Magic, netgen and KLayout DRC | the core's extraction, LVS and DRC, run by signoff |

`.ci/run` installs the Python packages from `requirements.txt` and checks
that the other tools are present.

## Run time

`make check` took 3,344 s (56 minutes) in the clean-clone CI run of commit
aff21e5 on 8 cores, and the whole of `.ci/run` 3,352 s. That is within the
120 minutes that CI allows and over the 30 minutes that it aims at. The
three configurations run side by side, with up to 16 ngspice runs on the 8
cores. The core's took 6 minutes, and the channel's 50 minutes, of which
channel_typ took 41. The records' configuration set the end: its 1.17 ms
wake-up record in the 1 ms AVDD ramp took 56 minutes beside the other runs.
Run at tt with `signoff sim` outside CI, the ramp record took 38 minutes,
and the design notes (Benches) put all the runs of CI at about 6.4 hours of
one core. 8 cores cannot finish those in 30 minutes,
and a 2-core machine would need about 3 hours, over the 120 minutes of CI.

KLU solves every whole-channel deck, steps of up to 100 ns are allowed
between edges, and each ripple square runs only through its own segment
(design notes, Benches). The core is drawn in wide fingers, because Magic
writes one transistor for each drawn finger, and 325 extracted transistors
had doubled the time of every whole-channel run (design notes, Integrator
core layout).

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | the review of the plan, with the test or run that covers each finding |
| `doc/design_notes.rst` | each design failure met, with its cause and fix |
| `doc/noise_check.rst` | the seeded transient check of the noise estimate at tt |
| `doc/integrator_core_layout.rst` | the drawn integrator core, its floorplan, matching and results |
| `doc/crossings.rst` | the block benches at the crossing corners, run outside CI |
