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

Every figure below comes from the schematic, with every analog block as
transistors, and none from the model or an extracted layout. They are the
worst over the corners (tt 3.3 V 27 C, ss 3.0 V 0 C with wcs passives, ff
3.6 V 85 C with bcs passives) as `signoff run signoff/indigo_redox.toml`
reported them in the clean-clone CI run of 2026-12-23, which took 43 minutes
on 8 cores.

| Row | Limit | Worst | Where |
|---|---|---|---|
| channel_typ, triangle record | 0.5 %FS | 0.044 %FS | tt |
| channel, ±500 nA with ripple | 0.5 %FS | 0.069 %FS | ss |
| linearity, readout wrapper | 0.5 %FS | 0.142 %FS | ss |
| supply rejection at 100 nA | 2.5 nA | 1.87 nA | ss, ripple phase 0.75 |
| cell potential error | 15 mV | 0.53 mV | ff |
| cell potential error, 30 mismatch samples | 15 mV | 2.38 mV | tt |
| potentiostat loop phase margin | 50 deg | 74.9 deg | ff, Cdl 1 nF, in reset |
| wake-up, PD release to VALID | 50 us | 41.2 us | every corner |
| wake-up, first held output | 1 %FS | 0.59 %FS | ss |
| AVDD current with PD asserted | 200 nA | 78 nA | ff |
| active AVDD current | 1.4 mA | 1.17 mA | tt |
| RE buffer phase margin | 50 deg | 68.6 deg | ff |
| integrator phase margin | 50 deg | 109.9 deg | tt, Cdl 100 pF, in reset |
| CDS stage phase margin | 50 deg | 69.8 deg | ff, auto-zero |
| bias start-up | 10 us | 0.078 us | ss |
| sequencer testbench failures | 0 | 0 | RTL |
| sequencer reset test, unknown outputs | 0 | 0 | RTL |
| ripple at CE and RE | 42 uV | 12.1 uV | ff |
| ripple at WE | 31 uV | 21.7 uV | ss |
| S&H gain | 0.97 min | 0.9986 | ss |
| S&H gain flatness | 0.1 % | 0.047 % | ss |

The DVDD current with PD asserted, reported without a limit, is 181 to
385 nA. The clock keeps running in the bench, so this includes the switching
of the clock buffer. The
conversion gain is -0.761 mV/nA at tt, -0.69 at ss and -0.84 at ff, because
Cint follows the capacitor corner. The first conversion after each corner of
the command is a settling conversion. It is printed apart and not held to the
row, and it reads up to 2.6 %FS in the triangle record at tt.

Since that run the integrator core has been drawn, and every bench now
simulates its extracted netlist in place of the schematic with estimated wire
loads. The whole run has not been repeated on it. On the extracted core at tt,
`signoff sim signoff/indigo_redox.toml linearity --corner tt` reads
0.102 %FS. The core's own configuration,
`signoff/indigo_integrator_core.toml`, passes drc, lvs and pex, and its
phase-margin row reads at least 105.4 deg over tt, ss and ff (tt, Cdl 100 pF,
in reset). The drawn core is described in the integrator core layout
document.

The noise row is newer than that run. The model estimates it from .noise runs
of the schematic at 119.0 pA at tt, 110.2 pA at ss and 132.6 pA at ff,
against 150 pA (`signoff sim` of the model bench, as recorded in
`doc/design_notes.rst`). The model's agreement and the sequencer's timing rows
are not measured yet, because the model's gain term and the OpenROAD flow are
not built.
`signoff/pending` lists these and every other part not built.

The operating point of channel_typ, channel and wakeup converged only by
ngspice's transient fallback, which signoff notes. Their supplies start at
zero, so the fallback starts from the unpowered circuit.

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
| `make check` | what CI runs: the sequencer and layout builds, the pytest suite, `signoff run signoff/indigo_integrator_core.toml` and `signoff run signoff/indigo_redox.toml` |

`make build` compiles the sequencer RTL for ngspice's d_cosim and draws the
integrator core. `make layout` draws the core alone, `make drc` and
`make lvs` check it, `make pex-sim` runs the linearity bench on its extracted
netlist at tt, and `make plot` redraws its image. `make corners`
runs every row at its corners, `make mismatch` the 30-sample run of the cell
potential, `make logic-bench` the sequencer testbench and reset test, and
`make pending` prints what is not met or not built. `make model` runs the
noise estimate at tt, and it fails while the model's agreement row has no
figure. `make noise-check` then runs the seeded transient cross-check of the
estimate at tt, which CI does not run.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 (iverilog, vvp, libvvp for d_cosim) | the sequencer in the channel benches, its testbench and reset test |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | hv MOS, rppd, cap_cmim, cparasitic and the standard cells |
| Python 3.11 with numpy, scipy and pytest | the measurement code, the model and their tests |
| KLayout Python module (`$PYTHON_EXE`) | draws the integrator core from the PDK's PCells, and its image |
| Magic, netgen and KLayout DRC | the core's extraction, LVS and DRC, run by signoff |

`.ci/run` installs the Python packages from `requirements.txt` and checks
that the other tools are present.

## Run time

The CI run (`make check`) took 43 minutes on 8 cores. channel_typ, 465 us of
the whole channel, is its longest single run at about 40 minutes. On a
2-core machine the whole run is expected to take about two and a half times
as long. The integrator core's configuration, which `make check` now runs
first, took about 12 minutes with `-j 2` on a shared machine, 11 of them in
its 18 phase-margin runs.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | the review of the plan, with the test or run that covers each finding |
| `doc/design_notes.rst` | each design failure met, with its cause and fix |
| `doc/noise_check.rst` | the seeded transient check of the noise estimate at tt |
| `doc/integrator_core_layout.rst` | the drawn integrator core, its floorplan, matching and results |
| `doc/crossings.rst` | the block benches at the crossing corners, run outside CI |
