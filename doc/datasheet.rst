Liftia datasheet
================

Liftia is a 1 Gb/s pseudo-differential transimpedance front end for a short-reach optical receiver in
SKY130. It turns the current of a photodiode into a differential voltage for the input pair of a limiting
amplifier. The photodiode drives a regulated-cascode input stage, in which a degenerated common-source booster
drives the gate of the common-gate device and multiplies its gm, so the input pole stays high against the
250 fF of the photodiode and its pad. A replica stage with no photocurrent sets the reference level. A
resistively loaded post-amplifier takes both stage outputs, and two source followers drive outp and outn. An
offset loop integrates the buffered output and sinks the average photocurrent at the input, so the operating
point does not move with the received power. Every bias current is mirrored from a 10 uA bench current.

The tables on this page are written by ``make datasheet`` from one named run of ``signoff run`` on
signoff/liftia.toml, signoff/core.toml and signoff/crossings.toml. Each table names that run.

Ports
-----

The top cell is liftia in cells/liftia.spice. The blocks it instantiates are tia_bias, tia_filter, tia_core,
tia_buffer and tia_offset, with a MIM capacitor on the replica output. The subcircuit's port order is
``pd outp outn imon ibias pdn lowgain vdd vss``.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Use and allowed range
   * - pd
     - in
     - Photodiode anode. The photocurrent flows into the pin, 10 to 100 uA peak-to-peak, with an average of
       5 to 200 uA that is never below half the peak-to-peak, or 100 uA to 1 mA peak-to-peak and average in
       the high-input mode. The offset loop can only sink current here.
   * - outp, outn
     - out
     - Differential output, DC coupled into the input pair of the limiting amplifier. outp rises with light.
   * - imon
     - out
     - Average-current monitor. The pin sinks a tenth of the average photocurrent. Hold it between 0.9 and
       1.5 V. It carries no current in power-down.
   * - ibias
     - in
     - 10 uA bench current into a self-biased NMOS cascode. The pin sits at 1.0 to 1.14 V.
   * - pdn
     - in
     - 1.8 V CMOS power-down, high to power down. Tie it to vss for normal operation.
   * - lowgain
     - in
     - 1.8 V CMOS mode select, high for the high-input mode. Tie it to vss if you never use the mode.
   * - vdd
     - supply
     - 1.71 to 1.89 V
   * - vss
     - supply
     - ground

Every figure holds for one load, la_input in cells/la_input.spice. It is the limiting amplifier's first
pair (two nfet_01v8_lvt devices of 30 by 0.15 um with res_high_po loads and an NMOS tail), biased with 20 uA
into its ib pin and fed from its own supply. The supply power of the specification is that of the IP's vdd
alone. If you drive another load, the bandwidth, peaking and output levels will differ.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply vdd
     - 1.71 to 1.89 V
   * - temperature
     - -40 to 85 C
   * - photocurrent, peak-to-peak
     - 10 to 100 uA, or 100 uA to 1 mA in the high-input mode
   * - photocurrent, average
     - 5 to 200 uA, or 100 uA to 1 mA in the high-input mode, and at least half the peak-to-peak
   * - bench bias current
     - 10 uA, from a source of 10 Mohm in the benches
   * - photodiode
     - 200 fF junction and 50 fF pad behind 10 ohm
   * - data
     - PRBS7 at 1 Gb/s with 100 ps edges

The IP has three modes. The figures of this table are the worst over the four corners below, and the power is
at tt, from the CI run of ``.ci/run`` at commit 320065b.

.. list-table::
   :header-rows: 1
   :widths: 16 14 26 16 14 14

   * - Mode
     - Pins
     - Input
     - Transimpedance at 100 MHz
     - Bandwidth
     - Power
   * - normal
     - pdn low, lowgain low
     - 10 to 100 uA pp, average 5 to 200 uA
     - 66.4 to 71.2 dBohm
     - 606 MHz or more
     - 3.29 mW
   * - high-input
     - pdn low, lowgain high
     - 100 uA to 1 mA pp, average 100 uA to 1 mA and at least half the pp
     - 55.5 to 63.1 dBohm
     - 1130 MHz or more
     - 4.97 mW at 1 mA
   * - power-down
     - pdn high
     - light up to 1 mA average with 1.5 mA peaks, clamped to vdd
     - none
     - none
     - 8 nA of supply current or less (14 nW)

The figures are given at four corners. Slow transistors are paired with high passives and fast ones with low
passives, each at the supply and temperature that make that pairing worst. The other pairings are the
crossings, listed further down.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 14 14 32

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Passives
     - Worst for
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - power, reference
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
     - bandwidth, input headroom
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - output headroom, highest transimpedance
   * - ff_cold
     - ff
     - 1.89 V
     - -40 C
     - low
     - booster gain, peaking, offset-loop corner, lowest transimpedance

Bring-up
--------

Check the DC levels first, with the bench current on and the photocurrent at its average. The table gives
the operating point of the whole circuit at each corner.

1. Compare the current into vdd with the table. It is set by the bench current through the mirrors of
   tia_bias, so a large error points at ibias.
2. ibias must sit at 1.0 to 1.14 V. tia_bias has no zero-current state, because every cascode gate in it
   is made by the bench current alone.
3. pd must sit near the level in the table. The offset loop sinks the average photocurrent there, plus
   about 33 uA that balances the replica's pre-offset sink.
4. outp and outn must agree within the 4 mV of the offset row once the offset loop has acquired. The
   start-up bench ramps vdd over 10 us and judges the output 230 us later.

.. generated by scripts/datasheet.py, do not edit: bring-up

The levels are the operating point of the ac bench (extracted) in the CI run of .ci/run at commit 320065b. A row stands for both average photocurrents where their levels agree to the digits shown.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 12 12 12

   * - Corner
     - iavg
     - pd (V)
     - outp (V)
     - outn (V)
     - ibias (V)
     - supply (mA)
   * - tt
     - 5 uA
     - 0.685
     - 1.072
     - 1.072
     - 1.069
     - 1.82
   * - tt
     - 200 uA
     - 0.685
     - 1.072
     - 1.072
     - 1.069
     - 1.83
   * - ss_hot
     - 5 uA
     - 0.648
     - 0.946
     - 0.946
     - 1.113
     - 1.76
   * - ss_hot
     - 200 uA
     - 0.648
     - 0.946
     - 0.946
     - 1.113
     - 1.77
   * - ss_cold
     - 5 uA
     - 0.677
     - 0.887
     - 0.887
     - 1.143
     - 1.71
   * - ss_cold
     - 200 uA
     - 0.677
     - 0.887
     - 0.887
     - 1.143
     - 1.72
   * - ff_cold
     - 5 uA
     - 0.715
     - 1.208
     - 1.208
     - 1.032
     - 1.90
   * - ff_cold
     - 200 uA
     - 0.715
     - 1.208
     - 1.208
     - 1.032
     - 1.91

.. end of bring-up

Figures
-------

Every figure names its source:

- extracted: a bench in which every cell is the Magic extraction of its layout (capacitance only). A
  bench that places liftia simulates the whole IP's flat extraction, wires between the blocks included,
  and a block bench simulates that block's own extraction. The followers' well junction that extraction
  leaves out stands in the bench (see Known limits).
- schematic: a bench in which no block is drawn
- model: the Python small-signal and noise model, whose parameters come from the block benches at the same
  corner

The source is read from the cell netlist that each run simulated. Each run's netlists folder also shows
which netlist every cell took.

The generated tables of this datasheet and of the README still come from the CI run at commit 320065b, in
which only tia_core was drawn, so their "extracted" means tia_core's extraction with the other blocks as
schematics and estimated wire loads. No CI run with every block drawn has completed within CI's time limit
yet (see Known limits), and ``make datasheet`` writes the tables anew from the first one that does.

Each corner's cell holds the worst value over the row's average and peak-to-peak photocurrents, and
"(missed)" where that value is outside the limit. The status is signoff's verdict on the row over all its
corners. A stretch row is printed and gates nothing.

.. generated by scripts/datasheet.py, do not edit: figures

From ``signoff run signoff/liftia.toml`` in the CI run of .ci/run at commit 320065b, verdict FAIL.

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 8 8 8 10 10

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
     - Status
   * - Differential transimpedance at 100 MHz
     - at least 60 dBohm
     - 68.22
     - 69.92
     - 71.17
     - 66.35
     - extracted
     - met
   * - -3 dB bandwidth
     - at least 500 MHz
     - 731.6
     - 605.8
     - 641.8
     - 885.4
     - extracted
     - met
   * - -3 dB bandwidth at the typical corner (stretch)
     - at least 700 MHz
     - 731.6
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 200 uA average
     - at most 1 MHz
     - 0.1356
     - 0.1046
     - 0.1412
     - 0.1807
     - extracted
     - met
   * - Gain peaking
     - at most 1.5 dB
     - 0.8301
     - 0.7848
     - 0.8308
     - 0.8977
     - extracted
     - met
   * - Phase margin of the booster loop
     - at least 60 deg
     - 122.8
     - 145.4
     - 173
     - 117.7
     - extracted
     - met
   * - Phase margin of the offset loop
     - at least 60 deg
     - 86.24
     - 86.74
     - 86.07
     - 85.5
     - extracted
     - met
   * - Output noise to 1 GHz over the transimpedance at 100 MHz
     - at most 600 nA
     - 308.8
     - 318.2
     - 255.3
     - 289.4
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s
     - at most 150 ps
     - 16.49
     - 24.73
     - 22.59
     - 14.47
     - extracted
     - met
   * - Bits wrong at the eye centre, PRBS7 at 1 Gb/s
     - at most 0
     - 0
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Bits wrong at the eye centre, PRBS7 at 1 Gb/s, every corner
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Output offset with the offset loop closed, untrimmed
     - at least -4, at most 4 mV
     - -2.244
     - -2.386
     - -2.542
     - -2.203
     - extracted
     - met
   * - Differential output after power-up, offset loop acquired
     - at least -4, at most 4 mV
     - 0.02617
     - 0.02848
     - 0.0166
     - 0.0203
     - extracted
     - met
   * - Supply power
     - at most 10 mW
     - 3.29
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Model bandwidth against the transistors
     - at most 10 %
     - 0.6198
     - 0.9954
     - 0.5104
     - 0.1755
     - model
     - met
   * - Sensitivity, OMA at BER 1e-12 (stretch)
     - at most 12 uA
     - 9.111
     - 8.177
     - 6.908
     - 10.22
     - model
     - met

-3 dB bandwidth at the typical corner (stretch) is judged at tt alone, because the specification states this stretch figure at the typical corner.

Bits wrong at the eye centre, PRBS7 at 1 Gb/s is judged at tt alone, because the whole circuit is first shown doing its job at the typical corner alone.

Supply power is judged at tt alone, because the specification states supply power at the typical corner.

From ``signoff run signoff/core.toml`` in the same run, on tia_core alone.

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 8 8 8 10 10

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
     - Status
   * - -3 dB bandwidth with tia_core drawn and extracted
     - at least 500 MHz
     - 731.6
     - 605.8
     - 641.8
     - 885.4
     - extracted
     - met

.. end of figures

High-input mode
~~~~~~~~~~~~~~~

With lowgain high, a PMOS from vddl shunts each RGC load, an extra input bias sink of 0.44 mA is switched onto
each input through an NMOS in its drain, and a PMOS bypasses tia_filter's load-rail resistor so that the
boosters keep their current. M1 then carries about 0.69 mA and stays on at 1.5 mA peaks of light, and the load
falls from 1.6 kohm to about 0.46 kohm at tt (0.37 to 0.66 kohm over the corners, in the rgc bench), for about 11 dB less
transimpedance. The main and replica stages switch alike, so the extra sinks take no loop current and imon
still reads a tenth of the light. A second loop-sink section, three times the first, takes its gate from sg in
the mode, so the loop sink carries 1 mA with sg in its normal range.

In the normal mode the second section and an overload section, seven times the first, take their gate from sg
shifted down by a follower (about 0.67 V in the normal range, 0.78 V near the rail). Both stay off through the
normal range, a few microamperes at ss_hot and 233 uA, and take the light once sg passes the shift. 1 mA of
light in the normal mode therefore leaves pd at its normal level while you read imon and raise lowgain (row
overload_pd_level). Note that the offset loop slews sg at only about 30 mV/us. Light that rises more than
0.25 mA above the loop sink faster than that takes pd to the clamp's
junction until the loop catches up. The row reads a rise over 50 us.

Select the mode from the imon reading, with a gap between the two switching points so that the choice doesn't
chatter. Raise lowgain when imon passes 20 uA (200 uA of average light, the top of the normal range) and
drop it when imon falls below 12 uA (120 uA). Both modes carry an average between 100 and 200 uA, and the gap
is far wider than the monitor's spread (within 5 % at 200 uA, 3 sigma). In the normal mode the monitor goes on
reading up to 1 mA of light, so the reading that tells you to raise lowgain is there while the light is in
overload.

The table gives the overload at tt, from ``signoff sim`` runs of the prbs bench with tia_core extracted, on
the sources of commit da21668. Each mode is swept at its top average. Above 400 uA pp the normal mode's
average is half the pp, because an average of 200 uA allows no more. In the normal mode the jitter passes
150 ps between 400 and 600 uA pp and bits first go wrong at 800 uA pp. In the high-input mode no bit goes
wrong up to 2 mA pp, and the jitter stays under 150 ps up to 1 mA pp.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Mode
     - Average
     - Peak-to-peak
     - Bits wrong
     - Jitter
   * - normal
     - 200 uA
     - 100, 200, 300, 400 uA
     - 0
     - 16, 24, 30, 30 ps
   * - normal
     - 300 uA
     - 600 uA
     - 0
     - 542 ps
   * - normal
     - 400, 500, 750 uA, 1 mA
     - 0.8, 1, 1.5, 2 mA
     - 2 of 127 at each
     - 915, 923, 748, 787 ps
   * - high-input
     - 1 mA
     - 0.1, 0.5, 1 mA
     - 0
     - 8, 15, 18 ps
   * - high-input
     - 1 mA
     - 1.5, 2 mA
     - 0
     - 206, 588 ps

The rows whose names begin with hi\_ give every figure of the mode at each corner, in the table of this
design's rows below. mode_change gives the time until the output has settled within 4 mV after lowgain
changes either way at 200 uA. The switches' off capacitance and leakage are in every normal-mode figure.

Power-down
~~~~~~~~~~

With pdn high, tia_bias steers the bench current to vss and pulls every bias line to its off rail, each
booster loses its current through an NMOS switch in its source leg, and the offset loop's output and sink
gate go to vss. A pfet_01v8 clamp on each RGC input then carries the photocurrent to vdd, so pd stays a few
tens of mV above vdd with light present. Keep the bench current applied in power-down, because it then flows
to vss.

After pdn falls, the bias restarts from the bench current and the offset loop acquires again. The main
input's clamp is held by a latch in tia_core until the loop sink carries about 100 uA, because only the sinks
can take the photocurrent and the input sink alone carries only about 15 uA more than 200 uA of light at
ss_cold. While the clamp holds, M1 is off and the offset loop raises the sink gate by itself. pdn or a bias
not yet good sets the latch, so it holds over the power-up from 0 V as well. Once released it stays released
in the dark, where the loop sink settles near 33 uA. The replica's clamp releases as soon as the bias is good.

The rows pdn_current, pdn_pd_level and wake_time below give the supply current in power-down, the pd level with
200 uA of light, and the time until the output has settled within 4 mV. The rows wake_pd_level and
powerup_pd_level give the highest pd level above vdd over the wake-up and over the power-up from 0 V, with 5
and 200 uA of light. The power-up row is read once vdd has passed 1.2 V. Below that no PMOS of the IP is on at
ss_cold, and pd rides the clamp's drain junction, at most about 0.8 V above the rising supply.

Average-current monitor
~~~~~~~~~~~~~~~~~~~~~~~

imon sinks a tenth of the average photocurrent. It is a one-finger copy of the ten-finger loop sink, with
one finger of each of the second and overload sections, less a tenth of a copy of the replica's pre-offset
sink, and both copies are cascoded so that their drains sit at the
level of pd. Read it to choose the input mode or to report the received power. The rows imon_error, imon_off
and imon_spread below give the error at 50 and 200 uA with the pin at 0.9 and 1.5 V, the current in
power-down, and the 3 sigma spread about the mean of 30 fixed-seed mismatch samples at 50 and 200 uA
(at 50 uA from -9.9 to +9.3 % at ss_hot up to -13.05 to +11.04 % at ff_cold, and at 200 uA within
-3.5 to +3.0 % at every corner, in the CI run of ``.ci/run`` at commit 320065b). The mismatch draws change
with the device list, and the figure at ff_cold moved by 2 points when one device was added to the core, so
read the margin as about that. The plot of the monitor in the Plots section runs from 5 to 200 uA at each corner.

Supply rejection
~~~~~~~~~~~~~~~~

The loads of both RGC stages and most of the replica filter hang on vddl, and the booster loads on vddb.
Both rails come from tia_filter (150 ohm and 40 pF, then 500 ohm and 20 pF), so a supply ripple reaches rgcm
and rep alike and is filtered before it reaches the boosters. Above the replica filter's corner rgcm follows
vddl only in part, through its own capacitance to vss, so 8 % of the replica filter (13.5 by 13.5 um of its
4.4 pF) returns to vss, and rep follows vddl in the same part. The rows supply_gain and supply_gain_hf below bound the
gain from vdd to the differential output from 100 kHz to 100 MHz and from 100 MHz to 2 GHz. The plot in the
Plots section shows it at each corner.

Booster loop
~~~~~~~~~~~~

The booster multiplies the gm of the common-gate device by one plus its loop gain. At 2 MHz that gain is
only about 1.1 at the slow corners and 1.4 at ff_cold, because M1's body effect and the booster rail's two
filters leave RB little headroom, so the boost is about 2.1 to 2.4 times. Read the rows booster_gain and
booster_gain_replica below beside the booster margin above: the margin is large where the loop has least
gain. In the high-input mode the gain at 2 MHz is 1.09 to 1.42 (ss_cold at 1 mA up to ff_cold), in
the CI run of ``.ci/run`` at commit 320065b, because M1's larger current raises its gate and leaves RB less.

Rows of this design
~~~~~~~~~~~~~~~~~~~

The specification sets no limit for these rows. They guard start-up, the tracking of the degenerated sinks,
the mirror copies, the shape of the offset loop, the supply rejection, power-down and the monitor.

.. generated by scripts/datasheet.py, do not edit: own rows

From ``signoff run signoff/liftia.toml`` in the CI run of .ci/run at commit 320065b.

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 8 8 8 10 10

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
     - Status
   * - Output step after power-up over the step from the live operating point
     - at least 0.9, at most 1.1
     - 0.9915
     - 0.997
     - 0.9988
     - 0.9934
     - extracted
     - met
   * - Output common mode after power-up against the live operating point
     - at least -20, at most 20 mV
     - 0
     - -5e-05
     - -0.0001
     - -0.0005
     - extracted
     - met
   * - Supply current after power-up against the live operating point
     - at least -5, at most 5 %
     - -0.1927
     - -0.05068
     - -0.02242
     - -0.0362
     - extracted
     - met
   * - Main input bias sink current over the bench current (22 by design)
     - at least 19.8, at most 24.2
     - 21.73
     - 21.68
     - 21.54
     - 21.74
     - extracted
     - met
   * - Least return difference of the offset loop, 100 kHz to 100 MHz
     - at least 0.9
     - 0.9523
     - 0.9586
     - 0.9498
     - 0.9429
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 kHz to 100 MHz
     - at most -20 dB
     - -23.25
     - -21.69
     - -20.37
     - -24.79
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 MHz to 2 GHz
     - at most 0 dB
     - -13.05
     - -12.94
     - -11.22
     - -13.33
     - extracted
     - met
   * - Largest error of a mirror copy (vbn reference, post-amplifier tail, followers, input bias sinks) against its design ratio to the bench current
     - at most 5 %
     - 2.839
     - 2.661
     - 3.696
     - 4.278
     - extracted
     - met
   * - Gain of the main booster loop at 2 MHz, which no change may lower (1.13 at ss_cold, the lowest corner, at commit 490753f)
     - at least 1.12
     - 1.353
     - 1.171
     - 1.129
     - 1.443
     - extracted
     - met
   * - Gain of the replica booster loop at 2 MHz
     - at least 1.12
     - 1.353
     - 1.171
     - 1.129
     - 1.443
     - extracted
     - met
   * - Supply current in power-down, dark, bench current applied
     - at most 1 uA
     - 0.002828
     - 0.008016
     - 0.00052
     - 0.001005
     - extracted
     - met
   * - Input level above vdd in power-down with 200 uA of light
     - at most 300 mV
     - 28.58
     - 33.69
     - 33.2
     - 24.17
     - extracted
     - met
   * - Time from pdn falling until the differential output stays within 4 mV of its final value, light present throughout
     - at most 100 us
     - 22.76
     - 25.96
     - 37.11
     - 21.43
     - extracted
     - met
   * - Highest input level above vdd from pdn falling to the end of the wake-up, with 5 and 200 uA of light
     - at most 300 mV
     - 28.76
     - 33.86
     - 33.36
     - 24.39
     - extracted
     - met
   * - Highest input level above vdd over the power-up from 0 V once vdd has passed 1.2 V, with 5 and 200 uA of light
     - at most 300 mV
     - -0.4349
     - -9.576
     - 67.37
     - 32.72
     - extracted
     - met
   * - Monitor error against a tenth of the average photocurrent, pin at 0.9 and at 1.5 V
     - at most 10 %
     - 0.221
     - 0.3723
     - 0.5202
     - 0.3109
     - extracted
     - met
   * - Monitor current in power-down, pin at 1.5 V
     - at most 0.1 uA
     - 6.1e-06
     - 3.8e-05
     - 6.5e-06
     - 7.1e-06
     - extracted
     - met
   * - Monitor deviation from a tenth of the average photocurrent at 50 and 200 uA, pin at 0.9 V, 3 sigma of a mismatch run
     - at least -15, at most 15 %
     - -11.21
     - -9.91
     - 10.72
     - -13.05
     - extracted
     - met
   * - Bits wrong at the eye centre, PRBS7 at 1 Gb/s, 1 mA pp in the high-input mode
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Bits wrong at the eye centre, PRBS7 at 1 Gb/s, 100 uA pp at 100 uA in the high-input mode
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s, 1 mA pp in the high-input mode
     - at most 150 ps
     - 18.34
     - 30.41
     - 58.02
     - 11.65
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s, 100 uA pp at 100 uA in the high-input mode
     - at most 150 ps
     - 6.592
     - 11.77
     - 12.81
     - 4.213
     - extracted
     - met
   * - Differential transimpedance at 100 MHz in the high-input mode
     - at least 50 dBohm
     - 57.56
     - 60.03
     - 63.02
     - 55.51
     - extracted
     - met
   * - -3 dB bandwidth in the high-input mode
     - at least 500 MHz
     - 1455
     - 1130
     - 1158
     - 1798
     - extracted
     - met
   * - Gain peaking in the high-input mode, offset-loop hump included
     - at most 1.5 dB
     - 0.6921
     - 0.654
     - 0.762
     - 0.7809
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 1 mA average in the high-input mode
     - at most 1 MHz
     - 0.1599
     - 0.1359
     - 0.2132
     - 0.2068
     - extracted
     - met
   * - Phase margin of the booster loops in the high-input mode, their gain at 2 MHz printed beside it
     - at least 60 deg
     - 117.9
     - 151.7
     - 174.1
     - 111.1
     - extracted
     - met
   * - Phase margin of the offset loop in the high-input mode
     - at least 60 deg
     - 85.72
     - 85.92
     - 84.27
     - 85
     - extracted
     - met
   * - Supply power in the high-input mode at 1 mA average
     - at most 10 mW
     - 4.974
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Monitor error against a tenth of the average photocurrent in the high-input mode, pin at 0.9 and at 1.5 V
     - at most 10 %
     - 1.286
     - 1.102
     - 1.167
     - 1.849
     - extracted
     - met
   * - Input level above vdd in power-down, lowgain high, at 1 mA average with 1 mA pp (1.5 mA peaks)
     - at most 300 mV
     - 207.5
     - 238.2
     - 230.9
     - 181.4
     - extracted
     - met
   * - Highest input level above vdd over the wake-up in the high-input mode, with 5 uA and 1 mA of light
     - at most 300 mV
     - 140.1
     - 162.2
     - 158
     - 121.1
     - extracted
     - met
   * - Time from a change of lowgain, either way, until the differential output stays within 4 mV of its final value, at 200 uA
     - at most 100 us
     - 10.12
     - 13.98
     - 13.04
     - 7.305
     - extracted
     - met
   * - Highest input level above vdd in the normal mode while the light rises to 1 mA over 50 us and stays
     - at most 300 mV
     - -1111
     - -1048
     - -1013
     - -1173
     - extracted
     - met

Supply power in the high-input mode at 1 mA average is judged at tt alone, because supply power is judged at the typical corner, as the specification's power row is.

.. end of own rows

Crossings
~~~~~~~~~

The crossings pair the transistor corners with the supply, temperature and passives that the four corners
leave out. signoff/crossings.toml holds the whole-circuit rows there.

.. generated by scripts/datasheet.py, do not edit: crossings

From ``signoff run signoff/crossings.toml`` in the CI run of .ci/run at commit 320065b, verdict PASS.

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 8 8 8 8 8 8 10 10

   * - Row
     - Limit
     - ss_cold_low
     - ss_hot_low
     - ff_hot_low
     - ff_hot_high
     - ff_cold_high
     - tt_low
     - tt_high
     - Source
     - Status
   * - Differential transimpedance at 100 MHz
     - at least 60 dBohm
     - 66.34
     - 65.03
     - 64.9
     - 69.76
     - 71.17
     - 65.52
     - 70.39
     - extracted
     - met
   * - -3 dB bandwidth
     - at least 500 MHz
     - 867.8
     - 805.9
     - 811.3
     - 597.4
     - 646.9
     - 858.3
     - 636.5
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 200 uA average
     - at most 1 MHz
     - 0.1271
     - 0.08886
     - 0.1262
     - 0.1698
     - 0.2025
     - 0.1251
     - 0.1437
     - extracted
     - met
   * - Gain peaking
     - at most 1.5 dB
     - 0.8761
     - 0.827
     - 0.8587
     - 0.8814
     - 0.8502
     - 0.8478
     - 0.8053
     - extracted
     - met
   * - Phase margin of the booster loops
     - at least 60 deg
     - 171.8
     - 149.4
     - 126.3
     - 126.4
     - 118.6
     - 123
     - 123.2
     - extracted
     - met
   * - Phase margin of the offset loop
     - at least 60 deg
     - 85.88
     - 86.81
     - 86.32
     - 85.9
     - 85.93
     - 86.26
     - 86.39
     - extracted
     - met
   * - Output noise to 1 GHz over the transimpedance at 100 MHz
     - at most 600 nA
     - 307.7
     - 386.3
     - 370.7
     - 316.8
     - 239.7
     - 342.1
     - 282.9
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s
     - at most 150 ps
     - 13.36
     - 13.32
     - 13.19
     - 21.11
     - 20.21
     - 13.09
     - 20.54
     - extracted
     - met
   * - Bits wrong at the eye centre, PRBS7 at 1 Gb/s
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Differential transimpedance at 100 MHz in the high-input mode
     - at least 50 dBohm
     - 58.97
     - 56.37
     - 54.75
     - 58.16
     - 58.8
     - 55.64
     - 59.08
     - extracted
     - met
   * - -3 dB bandwidth in the high-input mode
     - at least 500 MHz
     - 1400
     - 1346
     - 1507
     - 1262
     - 1536
     - 1581
     - 1351
     - extracted
     - met
   * - Gain peaking in the high-input mode
     - at most 1.5 dB
     - 0.9356
     - 0.7898
     - 0.7766
     - 0.666
     - 0.6076
     - 0.7697
     - 0.6177
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 1 mA average in the high-input mode
     - at most 1 MHz
     - 0.2067
     - 0.128
     - 0.1595
     - 0.1788
     - 0.2008
     - 0.1587
     - 0.1615
     - extracted
     - met
   * - Time from a change of lowgain, either way, until the differential output stays within 4 mV of its final value, at 200 uA
     - at most 100 us
     - 8.675
     - 9.846
     - 7.941
     - 10.95
     - 11.01
     - 8.295
     - 12.16
     - extracted
     - met
   * - Least return difference of the offset loop, 100 kHz to 100 MHz
     - at least 0.9
     - 0.9461
     - 0.958
     - 0.9529
     - 0.9497
     - 0.9492
     - 0.9518
     - 0.9547
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 kHz to 100 MHz
     - at most -20 dB
     - -24.12
     - -25.59
     - -26.05
     - -21.82
     - -20.84
     - -25.41
     - -21.49
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 MHz to 2 GHz
     - at most 0 dB
     - -13.65
     - -15.57
     - -15.56
     - -13.04
     - -10.95
     - -14.48
     - -11.96
     - extracted
     - met
   * - Supply current in power-down, dark, bench current applied
     - at most 1 uA
     - 0.00052
     - 0.008016
     - 0.2999
     - 0.2999
     - 0.001005
     - 0.002828
     - 0.002828
     - extracted
     - met
   * - Input level above vdd in power-down with 200 uA of light
     - at most 300 mV
     - 33.2
     - 33.69
     - 27.28
     - 27.28
     - 24.17
     - 28.58
     - 28.58
     - extracted
     - met
   * - Time from pdn falling until the differential output stays within 4 mV of its final value, light present throughout
     - at most 100 us
     - 27.97
     - 19.92
     - 16.6
     - 21.3
     - 28.14
     - 19.73
     - 26.12
     - extracted
     - met
   * - Highest input level above vdd from pdn falling to the end of the wake-up, with 5 and 200 uA of light
     - at most 300 mV
     - 33.37
     - 33.86
     - 27.48
     - 27.47
     - 24.38
     - 28.76
     - 28.76
     - extracted
     - met
   * - Highest input level above vdd over the power-up from 0 V once vdd has passed 1.2 V, with 5 and 200 uA of light
     - at most 300 mV
     - 56.57
     - -18.07
     - -19.27
     - -11.69
     - 43.94
     - -5.584
     - 4.45
     - extracted
     - met
   * - Monitor error against a tenth of the average photocurrent, pin at 0.9 and at 1.5 V
     - at most 10 %
     - 0.611
     - 0.4619
     - 0.2769
     - 0.6867
     - 0.3424
     - 0.2675
     - 0.183
     - extracted
     - met
   * - Monitor current in power-down, pin at 1.5 V
     - at most 0.1 uA
     - 6.5e-06
     - 3.8e-05
     - 0.00087
     - 0.00087
     - 7.1e-06
     - 6.1e-06
     - 6.1e-06
     - extracted
     - met
   * - Model bandwidth against the transistors
     - at most 10 %
     - 0.6098
     - 1.975
     - 1.428
     - 0.3887
     - 1.071
     - 1.18
     - 0.1778
     - model
     - met
   * - Sensitivity, OMA at BER 1e-12, the specification's stretch limit (stretch)
     - at most 12 uA
     - 10.15
     - 12 (missed)
     - 12.07 (missed)
     - 8.509
     - 6.874
     - 11.28
     - 7.673
     - model
     - missed

.. end of crossings

Model and error budget
----------------------

The model fits tia_core as a pole pair with its zero and two real output poles, the followers by their gain
and pole into la_input, and the offset loop by its integrator and the sink's gm, all from the block benches
at the same corner. The chain's transimpedance is Zt = F / (1 + F Y), where F is the core and the followers
in series and Y takes the differential output to sink current. The noise densities of the core, the sink
gate and the followers come from .noise of the same benches and add at the output. The README's Model
section lists the benches and the fits. The model is held to the transistors on the -3 dB bandwidth, within
10 % at each corner and crossing (the model_agreement row).

.. generated by scripts/datasheet.py, do not edit: model

The model and transistor figures are printed by the model bench in the CI run of .ci/run at commit 320065b, at average photocurrents of 5 uA / 200 uA in each cell. The last three lines are rows of the whole circuit in the same run, worst of both average photocurrents.

.. list-table::
   :header-rows: 1
   :widths: 34 8 10 10 10 10 10

   * - Figure
     - Unit
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - -3 dB bandwidth
     - MHz
     - model
     - 737 / 734.9
     - 615.4 / 610.7
     - 639.5 / 638.2
     - 884.8 / 883.5
   * - -3 dB bandwidth
     - MHz
     - extracted
     - 732.4 / 731
     - 609.3 / 605.5
     - 642 / 641.5
     - 885.6 / 885
   * - bandwidth error (model_agreement, at most 10 %)
     - %
     - model
     - 0.6198 / 0.529
     - 0.9954 / 0.8699
     - 0.3873 / 0.5104
     - 0.09217 / 0.1755
   * - transimpedance at 100 MHz
     - dBohm
     - model
     - 68.17 / 68.16
     - 69.8 / 69.79
     - 71.14 / 71.14
     - 66.37 / 66.36
   * - transimpedance at 100 MHz
     - dBohm
     - extracted
     - 68.23 / 68.22
     - 69.94 / 69.92
     - 71.18 / 71.17
     - 66.36 / 66.35
   * - low-frequency corner
     - MHz
     - model
     - 0.08672 / 0.1403
     - 0.06436 / 0.1077
     - 0.09704 / 0.1464
     - 0.1157 / 0.1879
   * - peaking
     - dB
     - model
     - 0.2916 / 0.4308
     - 0.2649 / 0.3925
     - 0.3346 / 0.4612
     - 0.3268 / 0.4931
   * - input-referred noise to 1 GHz
     - nA
     - model
     - 292.2 / 310.3
     - 302.8 / 321.2
     - 243.1 / 256.3
     - 269.5 / 290.5
   * - low-frequency corner, 200 uA
     - MHz
     - extracted
     - 0.1356
     - 0.1046
     - 0.1412
     - 0.1807
   * - peaking, worst
     - dB
     - extracted
     - 0.8301
     - 0.7848
     - 0.8308
     - 0.8977
   * - noise row, worst
     - nA
     - extracted
     - 308.8
     - 318.2
     - 255.3
     - 289.4

.. end of model

The model runs long PRBS eyes and gives the optical modulation amplitude (OMA) that reaches a bit error
ratio of 1e-12. Its error budget splits that OMA into four terms, each in uA of photocurrent:

- The noise term is what the input-referred rms noise takes, because each level must sit about 7 sigma
  from the threshold at BER 1e-12.
- The intersymbol interference term is the eye closure that the finite bandwidth and the peaking leave in
  the long PRBS eye.
- The offset term is the output offset referred to the input through the transimpedance. Unless the
  offset is measured, the specification's 4 mV limit is entered, the most that the offset row allows.
- The baseline wander term is what the offset loop leaves on the longest runs of equal bits (7 in PRBS7,
  15 in PRBS15), referred to the input.

The terms are added one at a time, so they sum to the sensitivity. The intersymbol interference term can
be slightly negative, because the ideal eye is taken at the 100 MHz transimpedance and long runs settle to
the slightly higher level below it. The rms noise of this table is taken at the sampling instants over the
whole band of the record (to 16 GHz), so it is larger than the noise row, which stops at 1 GHz. No limiting
amplifier bandwidth is assumed, so the figure is pessimistic by that much.

.. generated by scripts/datasheet.py, do not edit: budget

Every figure in this table is the model's, printed by the model bench in the CI run of .ci/run at commit 320065b, at the average photocurrent that needs the larger OMA at each corner.

.. list-table::
   :header-rows: 1
   :widths: 38 8 12 12 12 12

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - average photocurrent
     - uA
     - 200
     - 200
     - 200
     - 200
   * - input-referred noise, rms
     - nA
     - 416
     - 391.9
     - 322.7
     - 429.9
   * - noise term
     - uA
     - 5.852
     - 5.513
     - 4.54
     - 6.048
   * - intersymbol interference term
     - uA
     - -0.041
     - -0.011
     - -0.005
     - -0.048
   * - offset term
     - uA
     - 3.025
     - 2.511
     - 2.156
     - 3.735
   * - baseline wander term
     - uA
     - 0.275
     - 0.164
     - 0.217
     - 0.481
   * - output offset, entered or measured
     - mV
     - 4 entered
     - 4 entered
     - 4 entered
     - 4 entered
   * - baseline wander left by the offset loop
     - mV
     - 0.026
     - 0.022
     - 0.029
     - 0.031
   * - OMA at BER 1e-12, PRBS7
     - uA
     - 8.907
     - 8.078
     - 6.744
     - 9.773
   * - OMA at BER 1e-12, PRBS15
     - uA
     - 9.111
     - 8.177
     - 6.908
     - 10.22
   * - sensitivity (stretch row, at most 12 uA)
     - uA
     - 9.111
     - 8.177
     - 6.908
     - 10.22

.. end of budget

Drawn blocks
------------

Every block and the top level are drawn, each by a short script of its own that shares one small module
(scripts/layout_common.py). tia_core holds the main and replica input stages as a common-centroid pair with
dummies and the post-amplifier pair as a common-centroid quad. tia_offset holds the OTA's input pair and
its NMOS and PMOS mirrors as common-centroid quads with dummies, the loop-sink rows with the monitor's
copies in their middle, and the Miller capacitor as a 4 by 4 array of MIM units. tia_bias interdigitates its
PMOS mirror units and their cascodes by unit with dummies, beside its two filter MIMs. tia_buffer puts each
follower in an isolated p-well of its own over one deep n-well, and alternates the two sinks' fingers by
unit. tia_filter holds its rail capacitors as rows of 10 by 10 um nfet_01v8 gates. la_input's pair is a
common-centroid quad. The top level places the blocks under and over one routing channel, with the
replica filter's two MIMs, and labels its pins on the left edge.

.. generated by scripts/datasheet.py, do not edit: drawn

From ``signoff run signoff/core.toml`` in the CI run of .ci/run at commit 320065b, verdict PASS.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - drawn area
     - 8375.1 um2
   * - wiring capacitance added by extraction
     - 745 fF
   * - drc of tia_core
     - pass: no violation
   * - lvs of tia_core
     - pass: 80 devices and 19 ports match
   * - pex of tia_core
     - pass: 744.8 fF and 0 resistors of wiring in build/signoff/core/netlists/tia_core.spice

.. end of drawn

.. figure:: img/layout_liftia.png

   The top level liftia as drawn by scripts/layout_liftia.py, pictured by ``make layout-plot``. The
   channel's met3 tracks run across the middle, with tia_offset and tia_bias over it and tia_buffer,
   tia_core, the replica filter's two MIMs and tia_filter under it.

.. figure:: img/layout_tia_core.png

   tia_core as drawn by scripts/layout_tia_core.py, pictured by ``make layout-plot``.

Plots
-----

.. generated by scripts/datasheet.py, do not edit: plots

.. figure:: img/datasheet_zt.png

   Differential transimpedance at 200 uA average, one curve a corner. Solid lines are the transistors (tia_core extracted), dashed lines the model. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 320065b.

.. figure:: img/datasheet_eye.png

   PRBS7 eye at 1 Gb/s of the prbs run with the least eye height, folded over two bits. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 320065b.

.. figure:: img/datasheet_noise.png

   Input-referred current noise density at each corner, of the transistors (solid) and of the model (dashed). Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 320065b.

.. figure:: img/datasheet_ber.png

   Bit error ratio against OMA, and the bathtub, at the corner with the largest OMA at BER 1e-12, from the model. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 320065b.

.. figure:: img/datasheet_supply.png

   Gain from vdd to the differential output at 200 uA average, one curve a corner. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 320065b.

.. figure:: img/datasheet_monitor.png

   Monitor current against the average photocurrent (5 to 200 uA) and its error against a tenth of it, one curve a corner. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 320065b.

.. end of plots

Known limits
------------

Two rows of this design stand open in signoff/pending since every block and the top level are drawn and
extracted, and every row of the specification is met, in the liftia.toml part of the CI run of .ci/run at
commit 42ef15b, from which the figures of this paragraph come. The largest supply gain from 100 kHz to 100 MHz reads
about -18.9 dB at ss_cold and -19.0 dB at the crossing ff_cold_high against the design's -20 dB (it read
-20.4 dB with only tia_core extracted). Its peak lies near 95 MHz, and removing the extracted coupling from
vdd to the sensitive nets moves it by less than 1 dB, so it comes from the blocks' extraction as a whole,
not from one wire. The planted fault of the booster rail's capacitor, which that row catches, is listed as
open with it.

The monitor's 3 sigma spread at 50 uA reads about -15.1 and +15.2 % at ff_cold against its 15 %. The offset
loop turns every offset between the main and the replica path into sink current, which the monitor reads
as light, so the spread is set by the matching of the signal path (the post-amplifier pair, the input bias
sinks and the loads), not only by the monitor's own copies. Drawing the other blocks changed every mismatch
draw, and the figure moved from -13.05 and +11.04 % to the value above. Take the monitor as accurate to
about 16 % at 50 uA (3 sigma) and to about 5 % at 200 uA. The tables above give the figures of the run
they name.

The sensitivity is a stretch row, and at the crossing of fast transistors, 1.71 V and 85 C with low
passives it reads 11.87 uA against its 12 uA, with the offset entered at the specification's 4 mV.

The figures also rest on these estimates:

- Magic extracts each follower's p-well over deep n-well as area only (8 fF for the drawn 66.4 um2). The
  rest of the kit diode's small-signal capacitance at the corner where it is largest (36.8 fF in all) is a
  fixed 29 fF capacitor in the bench fixture, outside the drawn cell, because the kit's diode stalls a
  transient. ``make junction`` puts the kit's diode in its place in the ac bench.
- ngspice's devices are silent in a transient, so every PRBS eye is noiseless. Jitter and bit errors are
  deterministic, and the noise in the sensitivity comes from .noise densities through the model. It is an
  estimate.
- The model's block benches take each block's own extraction and a copy of the replica filter, without the
  top level's wires, while its chain bench takes the whole IP's flat extraction. The wires between the
  blocks therefore show only as a bandwidth error of the model.
- The extraction holds capacitance only, and no wire resistance. The benches that break a loop (stb_boost
  and stb_offset) place liftia_open, whose blocks are each extracted, without the top level's wires.
- The contact heads of the split resistors in tia_core have no temperature coefficient in the kit's model,
  so each pair matches its single resistor exactly only at tt (the Layout section of the README gives the
  ratios at the corners).
- The output offset is a 3 sigma estimate from 30 fixed-seed mismatch samples, which has a spread of its
  own of about 13 %. The ratio of the main sink to the bench current is judged without mismatch.
- The decoupling capacitors of tia_filter are nfet_01v8 gates of 10 by 10 um. Their value follows the
  kit's gate capacitance.
