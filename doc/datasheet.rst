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
     - 10 to 100 uA
   * - photocurrent, average
     - 5 to 200 uA, and at least half the peak-to-peak
   * - bench bias current
     - 10 uA, from a source of 10 Mohm in the benches
   * - photodiode
     - 200 fF junction and 50 fF pad behind 10 ohm
   * - data
     - PRBS7 at 1 Gb/s with 100 ps edges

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

The levels are the operating point of the ac bench (extracted) in the run of make signoff in the working tree, on the sources committed as 447c74e. A row stands for both average photocurrents where their levels agree to the digits shown.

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
     - 1.81
   * - tt
     - 200 uA
     - 0.685
     - 1.072
     - 1.072
     - 1.069
     - 1.82
   * - ss_hot
     - 5 uA
     - 0.648
     - 0.946
     - 0.946
     - 1.113
     - 1.75
   * - ss_hot
     - 200 uA
     - 0.648
     - 0.946
     - 0.946
     - 1.113
     - 1.76
   * - ss_cold
     - 5 and 200 uA
     - 0.677
     - 0.887
     - 0.887
     - 1.143
     - 1.70
   * - ff_cold
     - 5 uA
     - 0.715
     - 1.208
     - 1.208
     - 1.032
     - 1.89
   * - ff_cold
     - 200 uA
     - 0.715
     - 1.208
     - 1.208
     - 1.032
     - 1.90

.. end of bring-up

Figures
-------

Every figure names its source:

- extracted: a bench of the whole circuit in which tia_core is the Magic extraction of its layout
  (capacitance only) and the other blocks are schematics with junction areas and estimated wire loads
- schematic: a bench in which no block is drawn
- model: the Python small-signal and noise model, whose parameters come from the block benches at the same
  corner

The source is read from the cell netlist that each run simulated. Note that signoff's own table.md and
values.csv say "schematic" for every row of a configuration of kind models, even where tia_core is
extracted.

Each corner's cell holds the worst value over the row's average and peak-to-peak photocurrents, and
"(missed)" where that value is outside the limit. The status is signoff's verdict on the row over all its
corners. A stretch row is printed and gates nothing.

.. generated by scripts/datasheet.py, do not edit: figures

From ``signoff run signoff/liftia.toml`` in the run of make signoff in the working tree, on the sources committed as 447c74e, verdict OPEN.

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
     - 775.7
     - 645.2
     - 679.1
     - 936.6
     - extracted
     - met
   * - -3 dB bandwidth at the typical corner (stretch)
     - at least 700 MHz
     - 775.7
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 200 uA average
     - at most 1 MHz
     - 0.1344
     - 0.09929
     - 0.1413
     - 0.1808
     - extracted
     - met
   * - Gain peaking
     - at most 1.5 dB
     - 0.8202
     - 0.7592
     - 0.8262
     - 0.8913
     - extracted
     - met
   * - Phase margin of the booster loop
     - at least 60 deg
     - 123.5
     - 146.4
     - 173.5
     - 118.2
     - extracted
     - met
   * - Phase margin of the offset loop
     - at least 60 deg
     - 86.28
     - 86.91
     - 86.08
     - 85.51
     - extracted
     - met
   * - Output noise to 1 GHz over the transimpedance at 100 MHz
     - at most 600 nA
     - 296.2
     - 302
     - 243.4
     - 280.4
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s
     - at most 150 ps
     - 15.85
     - 22
     - 20.59
     - 14.4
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
     - -1.638
     - -1.742
     - -1.869
     - -1.575
     - extracted
     - met
   * - Differential output after power-up, offset loop acquired
     - at least -4, at most 4 mV
     - 0.02607
     - 0.02854
     - 0.0166
     - 0.02042
     - extracted
     - met
   * - Supply power
     - at most 10 mW
     - 3.271
     - n/a
     - n/a
     - n/a
     - extracted
     - met
   * - Model bandwidth against the transistors
     - at most 10 %
     - 0.8766
     - 1.355
     - 0.2895
     - 0.1047
     - model
     - met
   * - Sensitivity, OMA at BER 1e-12 (stretch)
     - at most 12 uA
     - 8.935
     - 7.96
     - 6.752
     - 10.11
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
     - 775.7
     - 645.2
     - 679.1
     - 936.6
     - extracted
     - met

.. end of figures

High-input mode
~~~~~~~~~~~~~~~

With lowgain high, a PMOS from vddl shunts each RGC load, an extra input bias sink of 0.44 mA is switched onto
each input through an NMOS in its drain, and a PMOS bypasses tia_filter's load-rail resistor so that the
boosters keep their current. M1 then carries about 0.69 mA and stays on at 1.5 mA peaks of light, and the load
falls from 1.6 kohm to about 0.56 kohm at tt (0.47 to 0.93 kohm over the corners), for about 11 dB less
transimpedance. The main and replica stages switch alike, so the extra sinks take no loop current and imon
still reads a tenth of the light. A second loop-sink section, three times the first, takes its gate from sg in
the mode, so the loop sink carries 1 mA with sg in its normal range.

In the normal mode the second section and an overload section, seven times the first, take their gate from sg
shifted down by a follower (about 0.67 V in the normal range, 0.78 V near the rail). Both stay off through the
normal range, at most about 3 uA at ss_hot and 233 uA, and take the light once sg passes the shift. 1 mA of
light in the normal mode therefore leaves pd at its normal level while you read imon and raise lowgain (row
overload_pd_level). Note that the offset loop slews sg at only about 30 mV/us. Light that rises more than
0.25 mA above the loop sink faster than that, for example from 0.1 to 1 mA in 10 us, takes pd to the clamp's
junction until the loop catches up. The row reads a rise over 50 us.

Select the mode from the imon reading, with a gap between the two switching points so that the choice doesn't
chatter. @@SWITCHING@@

@@OVERLOAD@@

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

imon sinks a tenth of the average photocurrent. It is a one-finger copy of the ten-finger loop sink, less a
tenth of a copy of the replica's pre-offset sink, and both copies are cascoded so that their drains sit at the
level of pd. Read it to choose the input mode or to report the received power. The rows imon_error, imon_off
and imon_spread below give the error at 50 and 200 uA with the pin at 0.9 and 1.5 V, the current in
power-down, and the 3 sigma spread about the mean of 30 fixed-seed mismatch samples at 50 and 200 uA
(at 50 uA from -13.2 to +13.4 % at ss_hot up to -18.2 to +17.2 % at ff_cold, and at 200 uA
within -5.0 to +4.4 % at every corner, in the run of ``make signoff`` in the working tree, on the sources committed as 447c74e). The plot of the monitor in the Plots section runs from 5 to 200 uA at each corner.

Supply rejection
~~~~~~~~~~~~~~~~

The loads of both RGC stages and the replica filter hang on vddl, and the booster loads on vddb. Both rails
come from tia_filter (150 ohm and 40 pF, then 500 ohm and 20 pF), so a supply ripple reaches rgcm and rep
alike and is filtered before it reaches the boosters. The rows supply_gain and supply_gain_hf below bound the
gain from vdd to the differential output from 100 kHz to 100 MHz and from 100 MHz to 2 GHz. The plot in the
Plots section shows it at each corner.

Booster loop
~~~~~~~~~~~~

The booster multiplies the gm of the common-gate device by one plus its loop gain. At 2 MHz that gain is
only about 1.1 at the slow corners and 1.4 at ff_cold, because M1's body effect and the booster rail's two
filters leave RB little headroom, so the boost is about 2.1 to 2.4 times. Read the rows booster_gain and
booster_gain_replica below beside the booster margin above: the margin is large where the loop has least
gain.

Rows of this design
~~~~~~~~~~~~~~~~~~~

The specification sets no limit for these rows. They guard start-up, the tracking of the degenerated sinks,
the mirror copies, the shape of the offset loop, the supply rejection, power-down and the monitor.

.. generated by scripts/datasheet.py, do not edit: own rows

From ``signoff run signoff/liftia.toml`` in the run of make signoff in the working tree, on the sources committed as 447c74e.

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
     - 0.9918
     - 0.9948
     - 0.9988
     - 0.9953
     - extracted
     - met
   * - Output common mode after power-up against the live operating point
     - at least -20, at most 20 mV
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Supply current after power-up against the live operating point
     - at least -5, at most 5 %
     - -5.5e-05
     - 0.01772
     - 0.006644
     - 0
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
     - 0.9529
     - 0.9608
     - 0.9501
     - 0.9432
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 kHz to 100 MHz
     - at most -20 dB
     - -25.17
     - -23.81
     - -22.28
     - -26.52
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 MHz to 2 GHz
     - at most 0 dB
     - -16.25
     - -16.26
     - -14.43
     - -16.39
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
     - 0.001855
     - 0.005243
     - 0.00044
     - 0.00075
     - extracted
     - met
   * - Input level above vdd in power-down with 200 uA of light
     - at most 300 mV
     - 42.74
     - 50.27
     - 49.45
     - 36.26
     - extracted
     - met
   * - Time from pdn falling until the differential output stays within 4 mV of its final value, light present throughout
     - at most 100 us
     - 22.78
     - 26.19
     - 37.1
     - 21.25
     - extracted
     - met
   * - Highest input level above vdd from pdn falling to the end of the wake-up, with 5 and 200 uA of light
     - at most 300 mV
     - 43.12
     - 50.59
     - 49.87
     - 36.67
     - extracted
     - met
   * - Highest input level above vdd over the power-up from 0 V once vdd has passed 1.2 V, with 5 and 200 uA of light
     - at most 300 mV
     - -4.567
     - -16.86
     - 88.78
     - 40.77
     - extracted
     - met
   * - Monitor error against a tenth of the average photocurrent, pin at 0.9 and at 1.5 V
     - at most 10 %
     - 0.3301
     - 0.1561
     - 0.283
     - 0.6398
     - extracted
     - met
   * - Monitor current in power-down, pin at 1.5 V
     - at most 0.1 uA
     - 9.5e-07
     - 6.4e-06
     - 3.8e-06
     - 4e-06
     - extracted
     - met
   * - Monitor deviation from a tenth of the average photocurrent at 50 and 200 uA, pin at 0.9 V, 3 sigma of a mismatch run
     - at least -15, at most 15 %
     - -15.22 (missed)
     - 13.45
     - 14.47
     - -18.19 (missed)
     - extracted
     - missed

.. end of own rows

Crossings
~~~~~~~~~

The crossings pair the transistor corners with the supply, temperature and passives that the four corners
leave out. signoff/crossings.toml holds the whole-circuit rows there.

.. generated by scripts/datasheet.py, do not edit: crossings

From ``signoff run signoff/crossings.toml`` in the run of make signoff in the working tree, on the sources committed as 447c74e, verdict PASS.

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
     - 64.92
     - 69.79
     - 71.17
     - 65.53
     - 70.4
     - extracted
     - met
   * - -3 dB bandwidth
     - at least 500 MHz
     - 925.6
     - 863.7
     - 865.4
     - 638.2
     - 679.3
     - 913.5
     - 673.1
     - extracted
     - met
   * - Low-frequency corner of the offset loop at 200 uA average
     - at most 1 MHz
     - 0.1271
     - 0.08806
     - 0.1193
     - 0.1341
     - 0.2014
     - 0.1248
     - 0.1403
     - extracted
     - met
   * - Gain peaking
     - at most 1.5 dB
     - 0.8724
     - 0.8192
     - 0.8269
     - 0.7648
     - 0.8382
     - 0.8414
     - 0.7881
     - extracted
     - met
   * - Phase margin of the booster loops
     - at least 60 deg
     - 172.5
     - 149.7
     - 126.5
     - 126.8
     - 119.3
     - 123.5
     - 124.1
     - extracted
     - met
   * - Phase margin of the offset loop
     - at least 60 deg
     - 85.89
     - 86.84
     - 86.53
     - 86.78
     - 85.97
     - 86.28
     - 86.48
     - extracted
     - met
   * - Output noise to 1 GHz over the transimpedance at 100 MHz
     - at most 600 nA
     - 294.7
     - 370.4
     - 355.9
     - 289.4
     - 230.9
     - 329.4
     - 270.3
     - extracted
     - met
   * - Deterministic peak-to-peak jitter, PRBS7 at 1 Gb/s
     - at most 150 ps
     - 13.56
     - 12.72
     - 12.86
     - 19.83
     - 20.62
     - 13.26
     - 19.09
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
   * - Least return difference of the offset loop, 100 kHz to 100 MHz
     - at least 0.9
     - 0.9464
     - 0.9585
     - 0.9557
     - 0.9599
     - 0.9498
     - 0.9522
     - 0.956
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 kHz to 100 MHz
     - at most -20 dB
     - -25.87
     - -27.49
     - -28.01
     - -24.17
     - -22.74
     - -27.23
     - -23.51
     - extracted
     - met
   * - Largest gain from vdd to the differential output, 100 MHz to 2 GHz
     - at most 0 dB
     - -16.81
     - -18.84
     - -18.72
     - -16.21
     - -14.06
     - -17.64
     - -15.17
     - extracted
     - met
   * - Supply current in power-down, dark, bench current applied
     - at most 1 uA
     - 0.00044
     - 0.005243
     - 0.1866
     - 0.1866
     - 0.00075
     - 0.001855
     - 0.001855
     - extracted
     - met
   * - Input level above vdd in power-down with 200 uA of light
     - at most 300 mV
     - 49.45
     - 50.27
     - 40.87
     - 40.87
     - 36.26
     - 42.74
     - 42.74
     - extracted
     - met
   * - Time from pdn falling until the differential output stays within 4 mV of its final value, light present throughout
     - at most 100 us
     - 27.96
     - 19.95
     - 16.14
     - 21.88
     - 28.15
     - 19.73
     - 26.19
     - extracted
     - met
   * - Highest input level above vdd from pdn falling to the end of the wake-up, with 5 and 200 uA of light
     - at most 300 mV
     - 49.86
     - 50.59
     - 41.21
     - 41.2
     - 36.67
     - 43.12
     - 43.12
     - extracted
     - met
   * - Highest input level above vdd over the power-up from 0 V once vdd has passed 1.2 V, with 5 and 200 uA of light
     - at most 300 mV
     - 73.24
     - -28.43
     - -709.3
     - -706.7
     - 104.1
     - -10.63
     - 2.863
     - extracted
     - met
   * - Monitor error against a tenth of the average photocurrent, pin at 0.9 and at 1.5 V
     - at most 10 %
     - 0.3425
     - 0.1745
     - 0.4576
     - 0.4724
     - 0.6326
     - 0.3218
     - 0.3383
     - extracted
     - met
   * - Monitor current in power-down, pin at 1.5 V
     - at most 0.1 uA
     - 3.8e-06
     - 6.4e-06
     - 0.001018
     - 0.001018
     - 4e-06
     - 9.5e-07
     - 9.5e-07
     - extracted
     - met
   * - Model bandwidth against the transistors
     - at most 10 %
     - 1.019
     - 2.551
     - 1.836
     - 0.5745
     - 1.103
     - 1.543
     - 0.3565
     - model
     - met
   * - Sensitivity, OMA at BER 1e-12, the specification's stretch limit (stretch)
     - at most 12 uA
     - 10.01
     - 11.84
     - 11.9
     - 7.986
     - 6.816
     - 11.15
     - 7.509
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

The model and transistor figures are printed by the model bench in the run of make signoff in the working tree, on the sources committed as 447c74e, at average photocurrents of 5 uA / 200 uA in each cell. The last three lines are rows of the whole circuit in the same run, worst of both average photocurrents.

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
     - 783.1 / 781.3
     - 656.6 / 653.1
     - 678.1 / 676.8
     - 937.6 / 936.4
   * - -3 dB bandwidth
     - MHz
     - extracted
     - 776.3 / 775.1
     - 647.9 / 644.8
     - 679.1 / 678.8
     - 936.6 / 936.2
   * - bandwidth error (model_agreement, at most 10 %)
     - %
     - model
     - 0.8766 / 0.7966
     - 1.355 / 1.288
     - 0.1578 / 0.2895
     - 0.1047 / 0.01443
   * - transimpedance at 100 MHz
     - dBohm
     - model
     - 68.17 / 68.16
     - 69.81 / 69.8
     - 71.14 / 71.14
     - 66.37 / 66.37
   * - transimpedance at 100 MHz
     - dBohm
     - extracted
     - 68.23 / 68.22
     - 69.94 / 69.92
     - 71.19 / 71.17
     - 66.37 / 66.35
   * - low-frequency corner
     - MHz
     - model
     - 0.08677 / 0.1391
     - 0.0644 / 0.1022
     - 0.0971 / 0.1465
     - 0.1158 / 0.188
   * - peaking
     - dB
     - model
     - 0.2902 / 0.4253
     - 0.2622 / 0.3719
     - 0.3315 / 0.4573
     - 0.3255 / 0.4909
   * - input-referred noise to 1 GHz
     - nA
     - model
     - 278.7 / 297.6
     - 287.4 / 304.7
     - 230.3 / 244.5
     - 259.7 / 281.6
   * - low-frequency corner, 200 uA
     - MHz
     - extracted
     - 0.1344
     - 0.09929
     - 0.1413
     - 0.1808
   * - peaking, worst
     - dB
     - extracted
     - 0.8202
     - 0.7592
     - 0.8262
     - 0.8913
   * - noise row, worst
     - nA
     - extracted
     - 296.2
     - 302
     - 243.4
     - 280.4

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

Every figure in this table is the model's, printed by the model bench in the run of make signoff in the working tree, on the sources committed as 447c74e, at the average photocurrent that needs the larger OMA at each corner.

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
     - 405
     - 380.1
     - 313
     - 421.8
   * - noise term
     - uA
     - 5.697
     - 5.348
     - 4.404
     - 5.934
   * - intersymbol interference term
     - uA
     - -0.051
     - -0.035
     - -0.016
     - -0.036
   * - offset term
     - uA
     - 3.021
     - 2.499
     - 2.151
     - 3.74
   * - baseline wander term
     - uA
     - 0.268
     - 0.148
     - 0.213
     - 0.475
   * - output offset, entered or measured
     - mV
     - 4 entered
     - 4 entered
     - 4 entered
     - 4 entered
   * - baseline wander left by the offset loop
     - mV
     - 0.025
     - 0.02
     - 0.028
     - 0.031
   * - OMA at BER 1e-12, PRBS7
     - uA
     - 8.735
     - 7.875
     - 6.591
     - 9.676
   * - OMA at BER 1e-12, PRBS15
     - uA
     - 8.935
     - 7.96
     - 6.752
     - 10.11
   * - sensitivity (stretch row, at most 12 uA)
     - uA
     - 8.935
     - 7.96
     - 6.752
     - 10.11

.. end of budget

Drawn core
----------

tia_core holds the main and replica input stages as a common-centroid pair with dummies, with their
power-down switches and clamps in rows of their own, and the post-amplifier pair as a common-centroid quad
over its forty-finger tail. The rest of the front end is not drawn.

.. generated by scripts/datasheet.py, do not edit: core

From ``signoff run signoff/core.toml`` in the run of make signoff in the working tree, on the sources committed as 447c74e, verdict PASS.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - drawn area
     - 5730.5 um2
   * - wiring capacitance added by extraction
     - 471 fF
   * - drc of tia_core
     - pass: no violation
   * - lvs of tia_core
     - pass: 57 devices and 17 ports match
   * - pex of tia_core
     - pass: 471.3 fF and 0 resistors of wiring in build/signoff/core/netlists/tia_core.spice

.. end of core

.. figure:: img/layout_tia_core.png

   tia_core as drawn by scripts/layout_tia_core.py, pictured by ``make layout-plot``.

Plots
-----

.. generated by scripts/datasheet.py, do not edit: plots

.. figure:: img/datasheet_zt.png

   Differential transimpedance at 200 uA average, one curve a corner. Solid lines are the transistors (tia_core extracted), dashed lines the model. Drawn by scripts/plot_datasheet.py from the run of make signoff in the working tree, on the sources committed as 447c74e.

.. figure:: img/datasheet_eye.png

   PRBS7 eye at 1 Gb/s of the prbs run with the least eye height, folded over two bits. Drawn by scripts/plot_datasheet.py from the run of make signoff in the working tree, on the sources committed as 447c74e.

.. figure:: img/datasheet_noise.png

   Input-referred current noise density at each corner, of the transistors (solid) and of the model (dashed). Drawn by scripts/plot_datasheet.py from the run of make signoff in the working tree, on the sources committed as 447c74e.

.. figure:: img/datasheet_ber.png

   Bit error ratio against OMA, and the bathtub, at the corner with the largest OMA at BER 1e-12, from the model. Drawn by scripts/plot_datasheet.py from the run of make signoff in the working tree, on the sources committed as 447c74e.

.. figure:: img/datasheet_supply.png

   Gain from vdd to the differential output at 200 uA average, one curve a corner. Drawn by scripts/plot_datasheet.py from the run of make signoff in the working tree, on the sources committed as 447c74e.

.. figure:: img/datasheet_monitor.png

   Monitor current against the average photocurrent (5 to 200 uA) and its error against a tenth of it, one curve a corner. Drawn by scripts/plot_datasheet.py from the run of make signoff in the working tree, on the sources committed as 447c74e.

.. end of plots

Known limits
------------

One row of this design stands open in signoff/pending in the run named above. The monitor's 3 sigma
spread at 50 uA reads -18.2 and +17.2 % at ff_cold against its 15 %. The offset loop turns every offset between the
main and the replica path into sink current, which the monitor reads as light, so the spread is set by the
matching of the signal path (the post-amplifier pair, the input bias sinks and the loads), not only by the
monitor's own copies. Take the monitor as accurate to about a fifth at 50 uA (3 sigma) and to about 5 % at
200 uA. The pending list gives the four attempts and their figures. The high-input mode and the drawing of
the other blocks are listed there as not built yet.

The sensitivity is a stretch row, and at the crossing of fast transistors, 1.71 V and 85 C with low
passives it reads 11.87 uA against its 12 uA, with the offset entered at the specification's 4 mV.

The figures also rest on these estimates:

- The followers' p-well junctions are fixed capacitors of 69 fF, the kit diode's small-signal capacitance at
  the corner where it is largest, because the kit's diode stalls a transient. ``make junction`` puts the
  kit's diode in their place in the ac bench.
- ngspice's devices are silent in a transient, so every PRBS eye is noiseless. Jitter and bit errors are
  deterministic, and the noise in the sensitivity comes from .noise densities through the model. It is an
  estimate.
- The model's core bench copies the top level's wire loads and replica filter, so a change to those loads in
  cells/liftia.spice that is not made in benches/model/core.sp shows only as a bandwidth error of the model.
- The blocks other than tia_core are schematics, with estimated wire loads of 2 to 20 fF on the nets
  between blocks. The extraction of tia_core holds capacitance only, and no wire resistance.
- The contact heads of the split resistors in tia_core have no temperature coefficient in the kit's model,
  so each pair matches its single resistor exactly only at tt (the Layout section of the README gives the
  ratios at the corners).
- The output offset is a 3 sigma estimate from 30 fixed-seed mismatch samples, which has a spread of its
  own of about 13 %. The ratio of the main sink to the bench current is judged without mismatch.
- The decoupling capacitors of tia_filter are nfet_01v8 gates of 10 by 10 um. Their value follows the
  kit's gate capacitance, and tia_filter is not drawn yet.
