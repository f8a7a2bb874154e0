Design failures
===============

Each failure below was met while the front end was brought up at tt, checked at the corners and the
crossings, and drawn. Each note gives the cause and the fix.

Booster starved at ss_cold
--------------------------
With a plain standard-threshold booster the drop across RB was 0.10 V at ss_cold, so the booster carried
21 uA and gave almost no gain. The input node sat at Vgs of the booster and the gate of the common-gate
device one more Vgs above it, which left little of 1.71 V. Both devices became nfet_01v8_lvt at low current
density, and the booster got a source resistor so that its gain is set near RB/RE.

RGC output peaking at ss_hot
----------------------------
With RB at 8 kohm the booster drain pole (about 250 MHz) sat too close to the input pole, and the closed-loop
pair peaked: 1.6 dB at the RGC output and an input impedance rising from 138 to 624 ohm at ss_hot. RB and RE
were lowered together (4.0 and 1.5 kohm), which moved the booster pole up and left 0.73 dB at ss_hot with a
fixed bench sink in place of the offset loop.

Bias reference noise at the input
---------------------------------
The first noise run gave 621 nA at tt, over the 600 nA limit. The noise of the bench-current diode and the
mirror devices reached the main input through vbd and the degenerated sinks across the whole band, because the
replica only cancels it below the replica filter's corner. A res_high_po and cap_mim_m3_1 low-pass of about
1 MHz on vbd and on vbn brought tt to 361 nA (327 nA for the present circuit, in the run at 7bdb40e).

Kit p-well diode stops the transient
------------------------------------
sky130_fd_pr__model__parasitic__diode_pw2dn (and the other kit diodes tried) make ngspice's transient fail
with "Timestep too small" at any area over about 1 um2, even alone behind a resistor. Its series resistance is
written as 900e-12 over the area, which at 200 um2 is a few picoohms, and setting it to zero in a scratch copy
made the transient run. The followers' p-well junctions are therefore modelled by their small-signal
capacitance at the typical corner, marked as estimated in tia_buffer. The common-gate device was moved out of
its own p-well, which the headroom no longer needed.

Follower and load headroom at ss_cold
-------------------------------------
The first follower (W = 40 at 0.4 mA, 10 uA/um) had Vgs of 0.74 V at ss_cold and put the buffer outputs at
0.74 V, which left the load pair's tail out of saturation. The post-amplifier gain was cut to 2 (smaller
loads), the followers were widened to W = 100, and the load pair to W = 30.

Mirror ratio error from narrow units
------------------------------------
The buffer sinks carried 387 uA for a planned 300 uA, and the post-amplifier tail 489 uA for 400 uA, because
the vbn reference was one w=2 unit and the narrow-width shift of its threshold does not scale with the wide
outputs. The reference was made two units wide (w=4 at 20 uA).

Sink ratio error from resistor heads
------------------------------------
The first degenerated sink carried 295 uA for a planned 420 uA. Its 1.6 um long res_high_po was mostly head
resistance, so the sink resistor was 645 ohm and not 1/21 of the reference's. The sinks now use wide
resistors whose heads are a small share.

Stacked tail reported short
---------------------------
The OTA's 1.5 uA tail was two stacked devices, and the headroom listing showed the lower one 68 to 108 mV
below saturation, as a stacked device always is. It is now one w=0.6 l=1 device.

Cascoded bias mirror in triode
------------------------------
The first cascoded tia_bias used pfet_01v8_lvt for the mirror units and their cascodes, with the units at
w=6 l=1 in strong inversion. Every unit sat 9 to 20 mV below saturation at every corner, because the
diode that makes the cascode gate (vpc, then w=1 l=1) left them too little source-drain voltage. A wider
and weaker vpc diode cured that, but the input cascode then fell 99 to 100 mV into triode at the ff 85 C
crossings. In a wide-swing input branch the unit's Vsg must cover both devices' Vdsat plus margin, and an
lvt unit there has 0.46 V of Vsg against about 0.2 V of Vdsat for each device, whatever its W and L. The
units are now pfet_01v8 (w=48 l=1, 10 uA) with lvt cascodes, which holds vbp at 0.53 V at ss_cold.

Bias input cascode short at the hot crossings
---------------------------------------------
The self-biased cascode of the bench-current input kept only 69 to 76 mV of margin at the hot crossings
with low resistance, where the drop across its resistor is smallest. The resistor became 34 kohm and the
cascodes four times the W/L of the devices they stack on, which leaves at least 142 mV.

Gate contacts of multi-finger devices
-------------------------------------
For nf above 1 at l=0.15 the kit's generator alternates the gate contacts top and bottom, and the bottom
pads alone fail the met1 minimum area. The layout asks for top contacts only (min_allc 0, topc 1, botc 0)
and joins them with a poly, li, npc and met1 bar.

Wide-metal spacing to the rail
------------------------------
A dummy RS head tied to vss is 5.6 um wide, so it counts as wide metal, and it sat 0.27 um from the vss
rail against the 0.28 um rule (m1.3ab). The rails moved out to 0.37 um.

Lone met3 pins under minimum area
---------------------------------
The cgatem and cgater pins had one via each, which left 0.16 um2 of met3 against 0.24 um2 (m3.6). A lone
pin is now stretched to 1 um.

Open vss on the resistor band
-----------------------------
The RE top heads were tied to the top of their own row, but xrpre beside them is taller, so the band's tap
strip sat higher and four dummy heads stayed open in lvs. A tap strip now runs at the RE row top.

Tap contact enclosure
---------------------
Magic's licon.7 found 0.115 um of tap enclosure at a strip end against 0.12 um. The contacts are now
counted from the strip length less 0.5 um.

Booster dummies open in lvs
---------------------------
The MB dummies reused the unit cell, whose stripe metal covers only half the stripe, so their tie to the
tap missed the drain metal. Dummies now have cells of their own with full stripes.

PMOS input pair for the offset OTA
----------------------------------
Referring the OTA's first-stage output to vss first called for a PMOS input pair with an NMOS mirror. A
pfet_01v8_lvt pair needs 0.75 V of Vsg at ss_cold even at 12 nA/um, which leaves about 0.1 V on its tail
with the inputs at 0.80 V. The first stage is a folded cascode with the nfet_01v8_lvt pair instead.

Nulling resistor too large
--------------------------
With 8 to 12 kohm in series with the Miller capacitor the loop gain flattened at a few MHz on a floor of
about fc/fz, and the least return difference was 0.79 to 0.88. That floor was the cause of the 6.3 MHz
peaking. The zero now sits 13 to 18 times above the highest crossover.

Nulling resistor at 1/gm2
-------------------------
With the resistor near 1/gm2 the first stage's own lag (the mirror pole near 2.6 MHz and the fold node near
7 MHz) was left uncorrected, giving -150 deg at 2 MHz and a least return difference of 0.85. The second
stage was raised to 1.2 to 1.6 mS, the resistor set to about 2/gm2 (1.55 kohm), and the input resistors
cut to 5.7 kohm.

OTA offset from a fast mirror
-----------------------------
A w=0.5 l=2 mirror, chosen for its pole, gave 3.05 mV sigma at the output (9.5 mV at 3 sigma). The mirror
went back to a long device, and a narrow long pair (w=16 l=20, tried to cut the fold-node capacitance)
went back to w=40 l=8, because its lower gm1 referred the load's mismatch up to 0.91 mV sigma.

Fold sources short at ss_hot
----------------------------
Fold sources at W/L 0.1 had 0.61 V of Vdsat, 35 mV of margin at ss_hot, and d2 at 0.96 V left the cascode
on that side 22 mV into triode. The fold sources became w=4 l=20, the cascode-bias diode w=16 l=16, and the
fold-bias cascode w=2, which had held its lower device only 49 mV above saturation at ff_cold.

OTA mirror cascode short at the fast hot crossings
--------------------------------------------------
``make headroom-crossings`` found the cascode above the mirror diode (xm6) 27 to 28 mV above saturation
at ff 1.71 V 85 C with either passive corner, although every main corner left it at least 179 mV. The
diode's Vgs is highest there, because the mobility falls with temperature. The mirror went from W/L 1/16
to 1/11 (w=1.4 l=16), which leaves 87 mV. A wider mirror (w=2 l=16) left more, but it lowered the least
return difference at ff_cold to 0.927.

Model deck took a second copy of a cell
---------------------------------------
The model's whole-circuit deck first included cells/la_input.spice after signoff's cell netlist, which
already holds la_input. ngspice kept the first copy and said only "redefinition of .subckt la_input,
ignored" on stderr. The model bench stops on any such line, so the run failed at tt. The deck now includes
nothing after the cell netlist but the top level (cells/liftia.spice, which includes no block) and the
fixture.

Integrator fit across the OTA's zero
------------------------------------
Fitted from 1 Hz to 10 MHz as a pole at about 1 Hz and one parasitic pole, the offset OTA missed its own
response by 6.5 dB, because the nulling zero, the input RC and the second stage's pole all sit between 4 and
70 MHz. The loop crosses over below 0.5 MHz at every corner, so the fit now stops at 2 MHz, where it is within
0.5 dB at tt.

Follower droop in the buffer fit
--------------------------------
The offset OTA's 5.7 kohm input resistors load the followers once the pair's gate capacitance shorts them
(above about 20 MHz), so the followers' gain falls from 0.93 at 1 MHz to 0.91 at 100 MHz. A gain-and-pole fit
from 1 MHz split the difference and put the model's transimpedance 1.2 % high at 100 MHz. The fit now starts
at 30 MHz, where the bandwidth is decided. The loop gain is then about 3 % low, so the model's low corner
reads about 3 % high.

Drawn-core configuration lost its blocks
----------------------------------------
When cells/liftia.spice stopped including the blocks, signoff/core.toml, which lists tia_core alone, ran the
ac bench with no tia_bias, tia_buffer or tia_offset, and every run stopped on "unknown subckt". The
configurations that list every block did not show it. The benches now include benches/front_end.inc, which
includes every block and then the top level, and signoff drops the blocks that a configuration lists.

CI passed with failed steps
---------------------------
``make test`` ran pytest and signoff each in a recipe line that ended with an echo of the step's time, so
the line's status was the echo's. A CI run with four failed tests and a failed configuration still exited
with 0. The target now keeps each step's status, runs every step, and exits non-zero when any step failed.

Test raw files ignored by git
-----------------------------
The raw-file cases of the model's tests matched the ``*.raw`` line of .gitignore, so the clean clone of CI
had none of them and four tests failed. The cut-short and garbled cases are hand-cut text in ngspice's
ASCII raw format, so they are kept as tests/cases/raw/*.txt, and no raw file is committed. The good
single-pole file is written by the test with ngspice from tests/cases/raw/pole.sp.

Supply gain at the top of the band and near 1.2 GHz
---------------------------------------------------
With every load on vdd, the gain from vdd to the differential output was -7 dB at 100 MHz (ss_cold, 5 uA) and
+8 to +11 dB near 1.2 GHz. A bench that gave each group of loads its own supply source showed two causes at
ss_cold. The main booster's load alone gave -10.4 dB at 89 MHz and +8.2 dB at 1.18 GHz: vdd reaches cgate
through RB, and M1 passes the main input's swing on 250 fF into RD, while the replica input has almost no
capacitance. Near 1.2 GHz the main load RD and the replica filter also parted: rgcm stops following vdd above
the pole of RD with the capacitance on rgcm, while Cf holds rep on vdd. A 500 ohm and 20 pF filter on the
booster loads alone left -17.8 dB in the band and +5.4 dB at 1.5 GHz. The loads RD and the replica filter now
share a rail of their own (vddl, 150 ohm and 40 pF), and the booster loads a second rail filtered from it
(vddb, 500 ohm and 20 pF), alike for main and replica, in the new block tia_filter. The worst figures are
now about -21 dB in the band and -9.5 dB above it.

Offset-loop supply path at 2.5 MHz
----------------------------------
Building the OTA's output-load bias from a whole vbn finger (w=4 l=1) doubled the current of its second
stage, and the supply gain at 200 uA rose to -19.8 dB at 2.5 MHz (ss_hot), over the row's -20 dB. A bench
with separate supplies showed the OTA's own supply reaching sg 8 dB more than before. The bias is now half a
finger's W/L (w=2 l=1, about 5 uA), which restored -23 dB. This copy is not a ratio, so it is the one vbn
copy that is not built of whole fingers.

Post-amplifier tail short at ss_cold
------------------------------------
The filtered load rail drops 0.1 V, so the RGC outputs and with them the post-amplifier's tail node fell,
to 0.37 V at ss_cold. The tail, forty w=2 l=0.5 fingers, then copied the vbn reference 7.3 % low. Longer
fingers (w=4 l=1) left 5.7 %. The post-amplifier pair became nfet_01v8_lvt, which lifts the tail node to
0.45 V at ss_cold, and the tail is now within 3.5 % of its ratio at every corner.

Wide mirror copies
------------------
A single wide device copies a narrow reference high, because the kit applies its narrow-width shift and its
corner shifts per instance. In the finger test of the rgc bench, thirty vbn fingers written as one w=120
device carried 1.06 to 1.13 times thirty fingers, written with nf=30 they carried 0.98 to 1.02 times (exact
at tt only), and written with m=30 they carried exactly thirty times. Every ratio copy is now written with m
on the kit device, and the drawn fingers of tia_core extract as separate devices of the same size.

Monitor copy out of saturation
------------------------------
With the monitor cascodes' gates on vbnc, the copy's drain sat at 0.28 to 0.45 V, below the 0.42 V that a
sink finger needs at 23 uA, and imon read 11 to 16 % low at 200 uA. The cascodes now take the replica's
common-gate bias, which stands one M1 Vgs above the replica input. At a similar current density the copies'
drains sit at the level of pd (0.64 to 0.71 V), and the error is under 2 % at every corner.

Input overshoot at wake-up
--------------------------
The first power-down released both input clamps as soon as pdn fell. The input sinks then waited about 1 us
for the bias to restart, and M1 can only pass current into pd, so 200 uA of light charged pd until the
clamp's drain junction conducted: 2.56 V, 0.85 V above vdd, at ss_cold, with about 2.2 V on the booster's
gate. A release on a bias-good level alone would not do, because even a fully biased input sink carries only
about 15 uA more than 200 uA of light at ss_cold. The main clamp is now held by a latch in tia_core that pdn
or a bias not yet good sets, and that a one-finger copy of the loop sink resets once the loop sink passes a
floor. The replica's clamp, which sees no light, releases on bias-good alone.

Clamp latch floor at power-up
-----------------------------
With the floor at 40 uA of loop sink, just over the dark level, the latch released during the power-up from
0 V at ss_cold while the supply was still rising. The bias was past its good level but the input sink
carried only about two thirds of its current, and the offset OTA lifted sg past the floor within 0.2 us.
pd then rode the clamp's junction at 0.7 V above vdd for 0.25 us. The floor is now 100 uA, which covers
the rest of 200 uA of light, and pd stays within 0.1 V of vdd over the power-up at every corner and
crossing.

Load shunt on the output
------------------------
The high-input mode's first RD shunt was an 800 ohm resistor in series with a pfet_01v8 switch. With the
switch on the rail side, the resistor's body and the switch's drain hung on rgcm when off, and the normal-mode
bandwidth at tt fell from 918 to 807 MHz on the schematic. With the switch on the output side its drain cost
less, but its source then sat near rgcm, about 1.3 V, so a 5 um switch was weak and left rgcm at 0.87 V in
the mode at ss_cold. The shunt is now one 8/0.15 PMOS with its source on vddl, so its gate swings the whole
supply. With every part of the mode in place the normal-mode bandwidth at tt is 874 MHz on the schematic,
against 918 MHz before the mode.

Second loop-sink section too weak for overload
----------------------------------------------
A single second section of four times the first, on sg shifted down by a follower in the normal mode, carried
only about 0.3 mA with sg at the rail at ss_cold, so 1 mA of light still left the loop short. Eight times the
first carried enough, but in the high-input mode it raised the loop gain and the offset-loop hump to 2.2 dB of
peaking at ss_cold against 1.5 dB. The section on sg in the mode is now three times the first, and an
overload section of seven times the first stays on the follower in both modes. The follower's shift can't
be made smaller instead, because at ss_hot sg already stands about 0.65 V above the point where the section
starts to conduct at the top of the normal range.

Monitor copy short at 1 mA
--------------------------
At 100 uA of monitor current the w=4 cascode needed more gate drive than the replica's M1, so the copy's
drain fell 4 mV below saturation at ss_hot in the high-input mode. The cascode is now w=8, which also
brings the normal-mode drains closer to pd.

Clamp latch released early at power-up
--------------------------------------
With the high-input mode's parts in the core, the power-up from 0 V with 200 uA of light at tt read 302 mV
above vdd on the extracted core, against 300 mV. The floor comparator's output trip has no defined level
until vbn is up, and with the new floor devices on it, it sat near mid-rail as vdd passed 1 V. When the
bias-good detector then fell, the latch could not hold through trip, the main clamp let go at about 1.05 V of
supply, and pd rode the clamp's junction until the offset loop caught up. A pull-up of 0.42/8, like the
detector's, now holds trip high until the reference is on, and the same bench reads under 70 mV at every
corner.

Rail filter's PMOS row shorted lowgain to hioff
-----------------------------------------------
The first drawing of tia_filter placed the lowgain inverter's 2 um PMOS in one row with the 5 um bypass
units, with their drain tracks over the diffusion. The short unit's drain stripe then ran up past its own
gate bar to reach the track, and lvs found lowgain and hioff as one net. The row now takes its drain tracks
under the diffusion, as the core's logic rows do.

Offset read from an unsettled operating point
---------------------------------------------
With the whole IP extracted, the CI run at 5567f59 read -24.6 mV of output offset at ff_cold, 5 uA (3 sigma
of 30 samples) against 4 mV. One sample in a `signoff sim` run of the offset bench at ff_cold, 5 uA, read
-42.3 mV. There Newton, gmin stepping and source stepping all failed, and ngspice took the operating point
from a transient of its default 10 us. The offset loop's Miller capacitor slews for longer than that, so the
point was read before the loop had settled; a power-up transient of 300 us from 0 V on the same sample read
0.004 mV. The circuit was not changed. Every configuration now sets ngspice's operating-point transient to
200 us in 100 ns steps, and the same sample reads 0.006 mV.

Supply gain lost with every block extracted
-------------------------------------------
With every block and the top level extracted, the largest supply gain from 100 kHz to 100 MHz read
-18.85 dB at ss_cold, 200 uA (CI run at 42ef15b) against the design's -20 dB; it had read -20.37 dB with
tia_core alone extracted. In `signoff sim` runs at ss_cold, 200 uA, with one block at a time left as its
schematic, tia_offset's extraction cost 1.3 dB and tia_core's 0.6 dB, and dropping all of tia_offset's
extracted capacitors gave back 1.5 dB, spread over many small couplings to sg, ctl, pd and the loop's inputs,
none above 0.2 dB alone. The maximum lay at the top of the band, where the schematic itself read -21.1 dB:
rep followed vddl's ripple almost fully through the replica filter, while rgcm followed it only in part
(0.225 against 0.190 of vdd at 95 MHz). 8 % of the replica filter now returns to vss (45 x 45 um to vddl
and 13.5 x 13.5 um to vss, the same 4.4 pF). On the schematic the share was scanned from 0 to 17 %; the worst
case moved to -25.3 dB, and above about 12 % the maximum moved down to 8 to 18 MHz and grew again. With the
whole IP extracted, `signoff sim` reads -22.0 dB at worst (ss_cold, 200 uA) at the four corners and -21.2 dB
(ff_hot_high) at the crossings, and the fault booster_rail_capacitor again reads -15.9 dB.
