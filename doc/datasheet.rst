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
at tt, from the CI run of ``.ci/run`` at commit 9604690, with every block and the top level extracted.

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
     - 66.7 to 71.2 dBohm
     - 584 MHz or more
     - 3.29 mW
   * - high-input
     - pdn low, lowgain high
     - 100 uA to 1 mA pp, average 100 uA to 1 mA and at least half the pp
     - 55.9 to 63.1 dBohm
     - 1030 MHz or more
     - 4.97 mW at 1 mA
   * - power-down
     - pdn high
     - light up to 1 mA average with 1.5 mA peaks, clamped to vdd
     - none
     - none
     - 8.2 nA of supply current or less (14 nW)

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

The levels are the operating point of the ac bench (extracted) in the CI run of .ci/run at commit 9604690. A row stands for both average photocurrents where their levels agree to the digits shown.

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
     - 1.063
     - 1.063
     - 1.069
     - 1.82
   * - tt
     - 200 uA
     - 0.685
     - 1.063
     - 1.063
     - 1.069
     - 1.83
   * - ss_hot
     - 5 and 200 uA
     - 0.648
     - 0.941
     - 0.941
     - 1.113
     - 1.76
   * - ss_cold
     - 5 uA
     - 0.677
     - 0.881
     - 0.881
     - 1.143
     - 1.71
   * - ss_cold
     - 200 uA
     - 0.677
     - 0.881
     - 0.881
     - 1.143
     - 1.72
   * - ff_cold
     - 5 uA
     - 0.715
     - 1.182
     - 1.182
     - 1.032
     - 1.90
   * - ff_cold
     - 200 uA
     - 0.715
     - 1.182
     - 1.182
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

The generated tables of this datasheet and of the README come from the CI run of ``.ci/run`` at commit
9604690, in which every block and the top level are drawn, so their "extracted" means the whole IP's flat
extraction, or a block's own in the block benches.

Each corner's cell holds the worst value over the row's average and peak-to-peak photocurrents, and
"(missed)" where that value is outside the limit. The status is signoff's verdict on the row over all its
corners. A stretch row is printed and gates nothing.

.. generated by scripts/datasheet.py, do not edit: figures

From ``signoff run signoff/liftia.toml`` in the CI run of .ci/run at commit 9604690, verdict PASS.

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
     - 68.33
     - 69.95
     - 71.21
     - 66.69
     - extracted
     - met
   * - -3 dB bandwidth
     - at least 500 MHz
     - 704.3
     - 584.1
     - 622.8
     - 852.1
     - extracted
     - met
   * - -3 dB bandwidth at the typical corner (stretch)
     - at least 700 MHz
     - 704.3
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 200 uA average
     - at most 1 MHz
     - 0.1285
     - 0.09844
     - 0.133
     - 0.1744
     - extracted
     - met
   * - Gain peaking
     - at most 1.5 dB
     - 0.9061
     - 0.8439
     - 0.8772
     - 1.013
     - extracted
     - met
   * - Phase margin of the booster loop
     - at least 60 deg
     - 122
     - 144.5
     - 172.9
     - 116.9
     - extracted
     - met
   * - Phase margin of the offset loop
     - at least 60 deg
     - 85.33
     - 85.97
     - 85.33
     - 84.32
     - extracted
     - met
   * - Output noise to 1 GHz over the transimpedance at 100 MHz
     - at most 600 nA
     - 315.4
     - 322.7
     - 261.1
     - 295.8
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s
     - at most 150 ps
     - 17.82
     - 29.23
     - 24.85
     - 14.11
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
     - 2.295
     - 2.482
     - 2.626
     - 2.187
     - extracted
     - met
   * - Differential output after power-up, offset loop acquired
     - at least -4, at most 4 mV
     - 0.01849
     - 0.02663
     - 0.01266
     - 0.007659
     - extracted
     - met
   * - Supply power
     - at most 10 mW
     - 3.289
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Model bandwidth against the transistors
     - at most 10 %
     - 2.927
     - 3.133
     - 1.59
     - 2.669
     - model
     - met
   * - Sensitivity, OMA at BER 1e-12 (stretch)
     - at most 12 uA
     - 9.022
     - 8.153
     - 6.878
     - 9.929
     - model
     - met

-3 dB bandwidth at the typical corner (stretch) is judged at tt alone, because the specification states this stretch figure at the typical corner.

Bits wrong at the eye centre, PRBS7 at 1 Gb/s is judged at tt alone, because the whole circuit is first shown doing its job at the typical corner alone.

Supply power is judged at tt alone, because the specification states supply power at the typical corner.

From ``signoff run signoff/top.toml`` in the same run, on liftia alone.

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
   * - -3 dB bandwidth of the IP as handed over, drawn and extracted whole
     - at least 500 MHz
     - 705.5
     - 585
     - 623.4
     - 854
     - extracted
     - met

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
     - 747.5
     - 618.9
     - 653.8
     - 903.6
     - extracted
     - met

From ``signoff run signoff/tia_bias.toml`` in the same run, on tia_bias alone.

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
   * - one vbn finger's current over the 10 uA bench current, 1.0 by design
     - at least 0.95, at most 1.05
     - 0.9787
     - 0.9793
     - 0.9714
     - 0.9765
     - extracted
     - met

From ``signoff run signoff/tia_filter.toml`` in the same run, on tia_filter alone.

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
   * - Booster rail over supply ripple at 100 MHz in the normal mode
     - at most -20 dB
     - -28.48
     - -30.8
     - -30.18
     - -25.84
     - extracted
     - met

From ``signoff run signoff/tia_buffer.toml`` in the same run, on tia_buffer alone.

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
   * - four times the chain's 500 MHz, so the followers' pole takes at most 6% off a chain that just meets it
     - at least 2000 MHz
     - 3265
     - 2674
     - 3576
     - 4092
     - extracted
     - met

From ``signoff run signoff/tia_offset.toml`` in the same run, on tia_offset alone.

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
   * - OTA unity-gain frequency with tia_offset drawn and extracted: at least 40 kHz so that the offset loop still settles a wake-up within 100 us, and at most 180 kHz, the top of the Miller capacitor's design range, so that the loop's crossover stays well under the Miller zero
     - at least 40000, at most 180000 Hz
     - 8.533e+04
     - 6.081e+04
     - 6.827e+04
     - 1.174e+05
     - extracted
     - met

From ``signoff run signoff/la_input.toml`` in the same run, on la_input alone.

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
   * - Differential gain at 10 MHz
     - at least 6 dB
     - 9.716
     - 9.858
     - 11.46
     - 9.426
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
ss_cold, and pd rides the clamp's drain junction, at most about 0.8 V above the rising supply. The row holds
for the bench's 10 us ramp of vdd. With a 100 ns ramp and 200 uA of light it fails, because pd stays on
that junction until the latch turns the clamp on, which in that ramp comes only with vdd near 1.5 V.

Average-current monitor
~~~~~~~~~~~~~~~~~~~~~~~

imon sinks a tenth of the average photocurrent. It is a one-finger copy of the ten-finger loop sink, with
one finger of each of the second and overload sections, less a tenth of a copy of the replica's pre-offset
sink, and both copies are cascoded so that their drains sit at the
level of pd. Read it to choose the input mode or to report the received power. The rows imon_error, imon_off
and imon_spread below give the error at 50 and 200 uA with the pin at 0.9 and 1.5 V, the current in
power-down, and the 3 sigma spread about the mean of 30 fixed-seed mismatch samples at 50 and 200 uA
(at 50 uA from -11.2 to +11.7 % at ss_hot up to -14.85 to +14.24 % at ff_cold, and at 200 uA within
-3.8 to +3.7 % at every corner, in the CI run of ``.ci/run`` at commit 9604690). The row is met at ff_cold
by 0.15 points. The mismatch draws change with the device list, and the figure at ff_cold has moved by 2
points when one device was added and by 2 points when the replica filter was split, so take the monitor as
accurate to about 15 % at 50 uA (3 sigma) and to about 4 % at 200 uA. The plot of the monitor in the Plots section runs from 5 to 200 uA at each corner.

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

From ``signoff run signoff/liftia.toml`` in the CI run of .ci/run at commit 9604690.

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
     - 0.9928
     - 0.9995
     - 0.999
     - 0.9914
     - extracted
     - met
   * - Output common mode after power-up against the live operating point
     - at least -20, at most 20 mV
     - 0
     - -5e-05
     - -5e-05
     - -0.0015
     - extracted
     - met
   * - Supply current after power-up against the live operating point
     - at least -5, at most 5 %
     - -0.03267
     - -0.0828
     - -0.2017
     - 0.06423
     - extracted
     - met
   * - Main input bias sink current over the bench current (22 by design)
     - at least 19.8, at most 24.2
     - 21.73
     - 21.68
     - 21.54
     - 21.75
     - extracted
     - met
   * - Least return difference of the offset loop, 100 kHz to 100 MHz
     - at least 0.9
     - 0.9419
     - 0.9496
     - 0.9419
     - 0.93
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 kHz to 100 MHz
     - at most -20 dB
     - -25.23
     - -23.03
     - -21.98
     - -25.48
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 MHz to 2 GHz
     - at most 0 dB
     - -11.61
     - -11.64
     - -9.804
     - -11.59
     - extracted
     - met
   * - Largest error of a mirror copy (vbn reference, post-amplifier tail, followers, input bias sinks) against its design ratio to the bench current
     - at most 5 %
     - 2.775
     - 2.661
     - 3.688
     - 4.062
     - extracted
     - met
   * - Gain of the main booster loop at 2 MHz, which no change may lower (1.13 at ss_cold, the lowest corner, at commit 490753f)
     - at least 1.12
     - 1.352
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
     - 0.002918
     - 0.008165
     - 0.00056
     - 0.001059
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
     - 26
     - 27.72
     - 39.55
     - 25.67
     - extracted
     - met
   * - Highest input level above vdd from pdn falling to the end of the wake-up, with 5 and 200 uA of light
     - at most 300 mV
     - 28.71
     - 33.82
     - 33.39
     - 24.31
     - extracted
     - met
   * - Highest input level above vdd over the power-up from 0 V once vdd has passed 1.2 V, with 5 and 200 uA of light
     - at most 300 mV
     - -1.069
     - -10.89
     - 69.01
     - 34.06
     - extracted
     - met
   * - Monitor error against a tenth of the average photocurrent, pin at 0.9 and at 1.5 V
     - at most 10 %
     - 0.2267
     - 0.3732
     - 0.5221
     - 0.2995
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
     - -12.78
     - 11.71
     - 12.41
     - -14.85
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
     - 17.85
     - 28.29
     - 56.35
     - 11.47
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s, 100 uA pp at 100 uA in the high-input mode
     - at most 150 ps
     - 7.617
     - 12.38
     - 14.62
     - 4.576
     - extracted
     - met
   * - Differential transimpedance at 100 MHz in the high-input mode
     - at least 50 dBohm
     - 57.69
     - 60.09
     - 63.09
     - 55.86
     - extracted
     - met
   * - -3 dB bandwidth in the high-input mode
     - at least 500 MHz
     - 1314
     - 1030
     - 1066
     - 1625
     - extracted
     - met
   * - Gain peaking in the high-input mode, offset-loop hump included
     - at most 1.5 dB
     - 0.7672
     - 0.7196
     - 0.8256
     - 0.9027
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 1 mA average in the high-input mode
     - at most 1 MHz
     - 0.1516
     - 0.1277
     - 0.2001
     - 0.1991
     - extracted
     - met
   * - Phase margin of the booster loops in the high-input mode, their gain at 2 MHz printed beside it
     - at least 60 deg
     - 116.9
     - 151.4
     - 173.6
     - 110
     - extracted
     - met
   * - Phase margin of the offset loop in the high-input mode
     - at least 60 deg
     - 84.67
     - 84.95
     - 83.17
     - 83.67
     - extracted
     - met
   * - Supply power in the high-input mode at 1 mA average
     - at most 10 mW
     - 4.972
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Monitor error against a tenth of the average photocurrent in the high-input mode, pin at 0.9 and at 1.5 V
     - at most 10 %
     - 1.289
     - 1.104
     - 1.169
     - 1.855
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
     - 140
     - 162.2
     - 158
     - 121
     - extracted
     - met
   * - Time from a change of lowgain, either way, until the differential output stays within 4 mV of its final value, at 200 uA
     - at most 100 us
     - 11.12
     - 14.93
     - 13.81
     - 8.294
     - extracted
     - met
   * - Highest input level above vdd in the normal mode while the light rises to 1 mA over 50 us and stays
     - at most 300 mV
     - -1109
     - -1044
     - -1007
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

From ``signoff run signoff/crossings.toml`` in the CI run of .ci/run at commit 9604690, verdict PASS.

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
     - 66.36
     - 65.06
     - 65.24
     - 70.1
     - 71.53
     - 65.63
     - 70.52
     - extracted
     - met
   * - -3 dB bandwidth
     - at least 500 MHz
     - 832.7
     - 768.4
     - 775.3
     - 579.8
     - 630.6
     - 820.7
     - 616
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 200 uA average
     - at most 1 MHz
     - 0.1194
     - 0.08364
     - 0.1222
     - 0.164
     - 0.1959
     - 0.1184
     - 0.1362
     - extracted
     - met
   * - Gain peaking
     - at most 1.5 dB
     - 0.9339
     - 0.8824
     - 0.9562
     - 1.004
     - 0.9491
     - 0.9242
     - 0.8792
     - extracted
     - met
   * - Phase margin of the booster loops
     - at least 60 deg
     - 171.7
     - 148.7
     - 125.7
     - 125.6
     - 117.7
     - 122.3
     - 122.4
     - extracted
     - met
   * - Phase margin of the offset loop
     - at least 60 deg
     - 85.19
     - 86.16
     - 85.35
     - 84.6
     - 84.67
     - 85.42
     - 85.44
     - extracted
     - met
   * - Output noise to 1 GHz over the transimpedance at 100 MHz
     - at most 600 nA
     - 315.2
     - 393.3
     - 376.1
     - 318.1
     - 245.1
     - 349.3
     - 288.4
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s
     - at most 150 ps
     - 12.22
     - 14.34
     - 13.04
     - 24.26
     - 21.08
     - 12.06
     - 22.97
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
     - 59.01
     - 56.42
     - 55.1
     - 58.53
     - 59.18
     - 55.77
     - 59.22
     - extracted
     - met
   * - -3 dB bandwidth in the high-input mode
     - at least 500 MHz
     - 1309
     - 1237
     - 1364
     - 1136
     - 1368
     - 1439
     - 1214
     - extracted
     - met
   * - Gain peaking in the high-input mode
     - at most 1.5 dB
     - 1.026
     - 0.8608
     - 0.8848
     - 0.7724
     - 0.6924
     - 0.8547
     - 0.686
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 1 mA average in the high-input mode
     - at most 1 MHz
     - 0.1933
     - 0.1202
     - 0.1543
     - 0.173
     - 0.1947
     - 0.1501
     - 0.1532
     - extracted
     - met
   * - Time from a change of lowgain, either way, until the differential output stays within 4 mV of its final value, at 200 uA
     - at most 100 us
     - 9.125
     - 10.51
     - 8.835
     - 12.41
     - 12.69
     - 9.051
     - 13.43
     - extracted
     - met
   * - Least return difference of the offset loop, 100 kHz to 100 MHz
     - at least 0.9
     - 0.9387
     - 0.9502
     - 0.9413
     - 0.9347
     - 0.9356
     - 0.942
     - 0.9439
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 kHz to 100 MHz
     - at most -20 dB
     - -25.83
     - -27.61
     - -26.63
     - -21.17
     - -22.26
     - -27.04
     - -22.99
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 MHz to 2 GHz
     - at most 0 dB
     - -12.31
     - -14.36
     - -13.96
     - -11.32
     - -9.147
     - -13.09
     - -10.5
     - extracted
     - met
   * - Supply current in power-down, dark, bench current applied
     - at most 1 uA
     - 0.00056
     - 0.008165
     - 0.3064
     - 0.3064
     - 0.001059
     - 0.002918
     - 0.002918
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
     - 30.1
     - 21.2
     - 19.8
     - 25.5
     - 33.62
     - 22.62
     - 29.73
     - extracted
     - met
   * - Highest input level above vdd from pdn falling to the end of the wake-up, with 5 and 200 uA of light
     - at most 300 mV
     - 33.39
     - 33.81
     - 27.45
     - 27.44
     - 24.31
     - 28.71
     - 28.71
     - extracted
     - met
   * - Highest input level above vdd over the power-up from 0 V once vdd has passed 1.2 V, with 5 and 200 uA of light
     - at most 300 mV
     - 57.15
     - -19
     - -19.5
     - -11.81
     - 44.15
     - -7.037
     - 5.071
     - extracted
     - met
   * - Monitor error against a tenth of the average photocurrent, pin at 0.9 and at 1.5 V
     - at most 10 %
     - 0.6141
     - 0.4634
     - 0.2938
     - 0.6893
     - 0.3358
     - 0.2751
     - 0.1874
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
     - 3.081
     - 4.547
     - 4.144
     - 2.676
     - 1.046
     - 3.869
     - 2.405
     - model
     - met
   * - Sensitivity, OMA at BER 1e-12, the specification's stretch limit (stretch)
     - at most 12 uA
     - 10.09
     - 11.91
     - 11.74
     - 8.307
     - 6.83
     - 11.13
     - 7.6
     - model
     - met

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

The model and transistor figures are printed by the model bench in the CI run of .ci/run at commit 9604690, at average photocurrents of 5 uA / 200 uA in each cell. The last three lines are rows of the whole circuit in the same run, worst of both average photocurrents.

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
     - 726.7 / 724.6
     - 605.9 / 601.6
     - 633.7 / 632.1
     - 876 / 874.3
   * - -3 dB bandwidth
     - MHz
     - extracted
     - 706.1 / 704
     - 587.5 / 583.7
     - 623.8 / 622.4
     - 853.2 / 851.7
   * - bandwidth error (model_agreement, at most 10 %)
     - %
     - model
     - 2.927 / 2.923
     - 3.133 / 3.064
     - 1.59 / 1.553
     - 2.669 / 2.652
   * - transimpedance at 100 MHz
     - dBohm
     - model
     - 68.24 / 68.24
     - 69.82 / 69.8
     - 71.14 / 71.14
     - 66.65 / 66.65
   * - transimpedance at 100 MHz
     - dBohm
     - extracted
     - 68.34 / 68.33
     - 69.97 / 69.95
     - 71.22 / 71.21
     - 66.7 / 66.69
   * - low-frequency corner
     - MHz
     - model
     - 0.08229 / 0.1325
     - 0.06073 / 0.1011
     - 0.09133 / 0.1372
     - 0.1118 / 0.1804
   * - peaking
     - dB
     - model
     - 0.3417 / 0.5078
     - 0.3044 / 0.4573
     - 0.3756 / 0.5217
     - 0.3914 / 0.5911
   * - input-referred noise to 1 GHz
     - nA
     - model
     - 300.8 / 317.3
     - 311.1 / 327.6
     - 250.8 / 262.7
     - 276.9 / 296
   * - low-frequency corner, 200 uA
     - MHz
     - extracted
     - 0.1285
     - 0.09844
     - 0.133
     - 0.1744
   * - peaking, worst
     - dB
     - extracted
     - 0.9061
     - 0.8439
     - 0.8772
     - 1.013
   * - noise row, worst
     - nA
     - extracted
     - 315.4
     - 322.7
     - 261.1
     - 295.8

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

Every figure in this table is the model's, printed by the model bench in the CI run of .ci/run at commit 9604690, at the average photocurrent that needs the larger OMA at each corner.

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
     - 413.6
     - 391.1
     - 323.1
     - 421.1
   * - noise term
     - uA
     - 5.818
     - 5.502
     - 4.546
     - 5.924
   * - intersymbol interference term
     - uA
     - -0.048
     - -0.01
     - -0.018
     - -0.057
   * - offset term
     - uA
     - 2.994
     - 2.508
     - 2.149
     - 3.609
   * - baseline wander term
     - uA
     - 0.258
     - 0.153
     - 0.201
     - 0.452
   * - output offset, entered or measured
     - mV
     - 4 entered
     - 4 entered
     - 4 entered
     - 4 entered
   * - baseline wander left by the offset loop
     - mV
     - 0.023
     - 0.02
     - 0.026
     - 0.029
   * - OMA at BER 1e-12, PRBS7
     - uA
     - 8.834
     - 8.064
     - 6.73
     - 9.551
   * - OMA at BER 1e-12, PRBS15
     - uA
     - 9.022
     - 8.153
     - 6.878
     - 9.929
   * - sensitivity (stretch row, at most 12 uA)
     - uA
     - 9.022
     - 8.153
     - 6.878
     - 9.929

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

From ``signoff run`` on each configuration in the CI run of .ci/run at commit 9604690. The area is the drawn cell's bounding box, and the wiring capacitance is what extraction adds to the cell's devices.

.. list-table::
   :header-rows: 1
   :widths: 12 22 10 10 30 10

   * - Cell
     - Configuration
     - Area (um2)
     - Wiring (fF)
     - Checks
     - Verdict
   * - liftia
     - signoff/top.toml
     - 111033
     - 5846
     - drc pass, lvs pass, pex pass, lef pass
     - PASS
   * - tia_core
     - signoff/core.toml
     - 8389
     - 745
     - drc pass, lvs pass, pex pass
     - PASS
   * - tia_bias
     - signoff/tia_bias.toml
     - 7430
     - 701
     - drc pass, lvs pass, pex pass
     - PASS
   * - tia_filter
     - signoff/tia_filter.toml
     - 12406
     - 638
     - drc pass, lvs pass, pex pass
     - PASS
   * - tia_buffer
     - signoff/tia_buffer.toml
     - 1148
     - 201
     - drc pass, lvs pass, pex pass
     - PASS
   * - tia_offset
     - signoff/tia_offset.toml
     - 41092
     - 2904
     - drc pass, lvs pass, pex pass
     - PASS
   * - la_input
     - signoff/la_input.toml
     - 922
     - 48
     - drc pass, lvs pass, pex pass
     - PASS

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

   Differential transimpedance at 200 uA average, one curve a corner. Solid lines are the transistors (the whole IP drawn and extracted), dashed lines the model. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 9604690.

.. figure:: img/datasheet_eye.png

   PRBS7 eye at 1 Gb/s of the prbs run with the least eye height, folded over two bits. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 9604690.

.. figure:: img/datasheet_noise.png

   Input-referred current noise density at each corner, of the transistors (solid) and of the model (dashed). Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 9604690.

.. figure:: img/datasheet_ber.png

   Bit error ratio against OMA, and the bathtub, at the corner with the largest OMA at BER 1e-12, from the model. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 9604690.

.. figure:: img/datasheet_supply.png

   Gain from vdd to the differential output at 200 uA average, one curve a corner. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 9604690.

.. figure:: img/datasheet_monitor.png

   Monitor current against the average photocurrent (5 to 200 uA) and its error against a tenth of it, one curve a corner. No row reads this DC sweep (benches/imon_curve.sp), so make datasheet runs it with signoff sim on the same sources, beside the run named here. Drawn by scripts/plot_datasheet.py from the CI run of .ci/run at commit 9604690.

.. end of plots

Known limits
------------

No row stands open: in the CI run of ``.ci/run`` at commit 9604690, with every block and the top level drawn
and extracted, every configuration ended in SIGNOFF PASS and signoff/pending is empty. The thinnest margins
of that run are these:

- The monitor's 3 sigma spread at 50 uA reads -14.85 % at ff_cold against its 15 %. The offset loop turns
  every offset between the main and the replica path into sink current, which the monitor reads as light, so
  the spread is set by the matching of the signal path (the post-amplifier pair, the input bias sinks and
  the loads), not only by the monitor's own copies. The draws change with the device list (see Average-current
  monitor above).
- The largest supply gain from 100 kHz to 100 MHz reads -22.0 dB at ss_cold and -21.2 dB at the crossing
  ff_hot_high against the design's -20 dB. Before 8 % of the replica filter was returned to vss it read
  -18.9 dB with the whole IP extracted (doc/failures.rst).
- Operating points: where Newton, gmin stepping and source stepping all fail, ngspice takes the operating
  point from a transient from the supplies. Every configuration runs that transient for 200 us, long enough
  for the offset loop to settle; with ngspice's default 10 us an unsettled point read 42 mV of offset in one
  sample (doc/failures.rst). signoff notes each bench where this happened: in that CI run, the offset bench
  of signoff/liftia.toml and the buffer bench of signoff/tia_buffer.toml.

The sensitivity is a stretch row, and at the crossing ss_hot_low (slow transistors, 1.71 V, 85 C, low
passives) it reads 11.91 uA against its 12 uA in the same CI run, with the offset entered at the
specification's 4 mV.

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
