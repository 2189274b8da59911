Transient check of the noise estimate
=====================================

The noise row is an estimate from .noise, because ngspice's devices are
silent in a transient. This check runs the potentiostat, the integrator in
its integrating state and the Randles cell in a transient with seeded noise
sources in place of the largest contributors, and compares the spread of the
charge from window to window with the estimate's sigma for one window. It was
run once at tt on the schematic, outside CI.

Circuit and sources
-------------------

The deck ``benches/noise_check.sp`` and the sizing deck
``benches/noise_check_sizing.sp`` share the circuit of
``benches/noise_check_circuit.sp``. The script ``benches/noise_check.py``
runs both through the header, netlist and start-up file of the model bench's
tt run, so ``make model`` must run first. ``make noise-check`` runs the
script.

Five sources are placed in the circuit. The potentiostat's thermal noise is
one source at the + input of the control amplifier, and the integrator's is
one at the vref gate of its OTA. Each is sized from the .noise of the same
circuit as the output density of its group divided by the gain from the
source to int_out, taken as the median over 10 kHz to 300 kHz. The source
resistors of VREF and VSRC and the cell's Rs each get their 4kTR.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Source
     - Density, sizing run at tt, schematic
     - Spread over 10 to 300 kHz
   * - control amplifier + input (vn_re)
     - 17.05 nV/rtHz
     - 1.14
   * - integrator vref gate (vn_we)
     - 5.56 nV/rtHz
     - 1.00
   * - VREF, VSRC and Rs (1 kOhm each)
     - 4.07 nV/rtHz
     - exact

Each source is a piecewise-linear waveform of Gaussian samples every 50 ns,
written by the script from numpy's generator with the fixed seed 20261223.
Samples joined by straight lines have the one-sided density
2 sigma^2 T sinc^4(f T), which is within 2% of flat up to 1 MHz. The
1/f noise, Rct and the switches' kT/C are left out. The inductor across Cint
is 1 MH.

The transient runs 1.05 ms. From 40 us on, 100 windows of 5 us start every
10 us, as S1 and S2 do. The charge of each window is Cint times the change of
int_out, and a straight line is taken out of the record to remove the slow
swing of the inductor with Cint.

Result
------

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Figure of ``noise_check.py``, tt, schematic
     - Value
     - Ratio of the transient
   * - sigma of one window, model estimate (every generator)
     - 14.65 fC
     - 0.844
   * - sigma of one window, .noise of the injected groups only
     - 13.93 fC
     - 0.887
   * - spread of the transient, 100 windows
     - 12.36 fC
     -

The transient agrees with the estimate within 16%, inside the 30% that the
check allows. The spread of 100 windows is itself uncertain by about 7%. The
script exits with an error when the ratio to the estimate is outside 0.7 to
1.3.
