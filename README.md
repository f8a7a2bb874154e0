# Liftia

Liftia is a 1 Gb/s pseudo-differential transimpedance front end for a short-reach optical receiver in SKY130. The photodiode drives a regulated-cascode input stage, in which a common-source booster with a res_high_po load drives the gate of the common-gate device and multiplies its gm, so the input pole stays high against the 250 fF of the photodiode and its pad. A replica input stage with no photocurrent sets the reference level. A resistively loaded post-amplifier takes both stage outputs, and two source followers drive the input pair of the limiting amplifier that follows. An offset loop integrates the buffered output and sinks the average photocurrent at the main input. Every bias current is mirrored from a 10 uA bench current.

```
  pd ──┬── main RGC ── rgcm ──┐                          ┌── outp ──┐
       │                      ├── post-amplifier ── followers          ├── la_input
       │   replica RGC ─ rep ─┘   (Cf to vdd on rep)     └── outn ──┘
       │                                                    │
       └── sink ◄── sg ◄── OTA integrator (offset loop) ◄───┘

  ibias (10 uA) ── tia_bias ── vbn, vbnc, vbd to every block
```

| Cell | File | Content |
|---|---|---|
| tia_rgc | cells/tia_rgc.spice | common-gate device, degenerated booster, load, degenerated bias sink |
| tia_postamp | cells/tia_postamp.spice | NMOS pair with res_high_po loads and an NMOS tail |
| tia_core | cells/tia_core.spice | main and replica tia_rgc, the replica's pre-offset sink (about 34 uA), tia_postamp; drawn |
| tia_buffer | cells/tia_buffer.spice | nfet_01v8_lvt followers in an isolated p-well, NMOS sinks |
| tia_offset | cells/tia_offset.spice | two-stage Miller OTA integrator (folded first stage, NMOS second stage, both referred to vss), sink-gate filter, degenerated loop sink |
| tia_bias | cells/tia_bias.spice | cascoded mirrors from the bench current, each cascode gate made by the bench current alone, degenerated reference (vbd), noise filters |
| la_input | cells/la_input.spice | the limiting amplifier's first pair, used as the load |
| liftia_open, liftia | cells/liftia.spice | every block, with the loops brought out (liftia_open) or joined (liftia) |

| Top port | Direction | Description |
|---|---|---|
| pd | in | photodiode anode, photocurrent flows into the pin |
| outp, outn | out | differential output into the limiting amplifier, outp rises with light |
| ibias | in | 10 uA bench current into a self-biased NMOS cascode; the pin sits at 1.0 to 1.14 V |
| vdd, vss | supply | 1.71 to 1.89 V, and ground |

## Results

The extracted column comes from the CI run of `.ci/run` at commit 915d60b, on a clean clone: `signoff run signoff/liftia.toml`, with tia_core drawn and extracted (capacitance only) and the other blocks as schematics, at the four corners of the specification (tt; ss 1.71 V 85 C and -40 C with high passives; ff 1.89 V -40 C with low passives), at both average photocurrents of each row. The schematic column is the first cut's run at commit 7bdb40e. The worst value is given with the corner that set it. signoff's own tables say "met on the schematic" for every row of a configuration of kind models, but the run's netlists folder holds the extraction of tia_core and the schematics of the other blocks.

| Row | Limit | Extracted core, 915d60b | Where | Schematic, 7bdb40e |
|---|---|---|---|---|
| transimpedance at 100 MHz | at least 60 dBohm | 69.3 dBohm | ff_cold | 68.6 dBohm |
| -3 dB bandwidth | at least 500 MHz | 943 MHz | ss_hot | 1025 MHz |
| -3 dB bandwidth at tt (stretch) | at least 700 MHz | 1114 MHz | tt | 1236 MHz |
| offset-loop corner at 200 uA | at most 1 MHz | 0.38 MHz | ff_cold | 0.38 MHz |
| peaking | at most 1.5 dB | 0.90 dB | ff_cold | 1.29 dB |
| booster loop phase margin | at least 60 deg | 107.8 deg | ff_cold | 105.6 deg |
| offset loop phase margin | at least 60 deg | 84.2 deg | ff_cold | 88.9 deg |
| noise to 1 GHz over Zt | at most 600 nA | 324 nA | ss_hot | 338 nA |
| deterministic jitter | at most 150 ps | 19.0 ps | ss_cold, 200 uA, 20 uA pp | 24.1 ps |
| bit errors, tt and every corner | 0 | 0 | all | 0 |
| output offset, 3 sigma of 30 samples | within 4 mV | 1.73 mV | ss_cold | 2.1 mV |
| output after power-up | within 4 mV | 0.017 mV | tt | 0.66 mV |
| supply power at tt | at most 10 mW | 3.56 mW | tt | 3.36 mW |
| model bandwidth error | at most 10 % | not built | | not built |
| sensitivity (stretch) | at most 12 uA | not built | | not built |

The project's own rows in the same run: the output step after power-up is 0.996 to 1.003 times the step from the live operating point, and its common mode and supply current match that point; the main bias sink carries 22.1 to 22.3 times the bench current; the offset loop's least return difference from 100 kHz to 100 MHz is 0.931 (ff_cold, bound 0.9); and the largest gain from vdd to the differential output in that band is -7.0 dB (ss_cold, bound 0 dB). The specification sets no limit on the last two. In the same CI run, signoff/crossings.toml holds the specification's whole-circuit rows and the two rows above at seven more pairings of transistors, supply, temperature and passives, and every one is met (doc/crossings.rst). The planted faults are caught: the Miller capacitor left out fails offset_loop_margin at every corner, the self-fed bias cascode fails startup_gain at ss_cold and ff_cold, and the dummy gate tied to cgatem fails lvs. What is not built or not met yet is listed in signoff/pending, which CI prints.

![Transimpedance at tt](doc/img/ac_tt.png)
![Eye at tt](doc/img/eye_tt.png)

The two plots come from `make plots` at commit 915d60b.

## Layout

tia_core is drawn by scripts/layout_tia_core.py. The MOS and res_high_po cells come from the kit's Magic generators, which the script runs into build/layout. It then places the cells and draws every wire, via, tap strip and port label with gdstk, and writes build/gds/tia_core.gds. Neither file is committed.

The input stages form one column of rows. From the bottom up, these are the degeneration resistors RS, the bias sinks MS with the replica's pre-offset sink xmpre in the middle, the boosters MB, the common-gate devices M1, and a band of resistors (RB on the left, RD under RE on the right). The RS row is wider than the column and runs on under the post-amplifier. The pre-offset resistor xrpre stands upright beyond the left rail, with its lower head on the spre track. Each MOS row holds two units of the main device and two of the replica, placed main, replica, replica, main, so that both copies share one centroid. The post-amplifier column holds the tail, the input pair as a common-centroid quad (xm1 and xm2 over xm2 and xm1) and the loads. Every row ends in a dummy at each side, with gate, source and drain on vss, or both resistor heads on vss. Tap strips on vss run between all rows.

Each resistor of tia_rgc (RB, RE, RD and RS) is two series halves in the netlist, and its row holds them main, replica, replica, main, so the resistors share one centroid as the MOS units do. A half is shorter than half the single length, because the second half brings a second pair of contact heads (about 221 ohm at 1.41 um wide). The halves of one resistor are joined by a met2 track over the heads on the side away from the MOS rows, and the heads on boostm, boostr, rgcm and rep face the common-gate row. The post-amplifier loads xr1 and xr2 are single pieces side by side between dummy resistors.

The heads have no temperature coefficient in the kit's model, so a pair matches its single resistor only at tt. An operating-point run of each pair against the single resistor, through the kit's models with the lengths of commit adcf6c4, gave these ratios:

| Resistor | Halves | tt | ss, 85 C, high passives | ff, -40 C, low passives |
|---|---|---|---|---|
| RB | 2 x 7.4 um for 16 um | 1.0004 | 0.9980 | 1.0035 |
| RE | 2 x 2.05 um for 5.3 um | 1.0010 | 0.9946 | 1.0092 |
| RD | 2 x 2.27 um for 5.75 um | 0.9995 | 0.9935 | 1.0072 |
| RS | 2 x 5.61 um for 12.5 um | 1.0003 | 0.9970 | 1.0046 |

A unit's source stripes carry metal on their lower half and its drain stripes on their upper half, which keeps the two met1 combs apart. Horizontal met2 tracks over each row collect the stripes, and met3 wires join the rows. The loop-break pins boostm and cgatem sit side by side, as do boostr and cgater.

In the CI run at commit 915d60b, `signoff run signoff/core.toml` passed drc (Magic and the kit's KLayout deck), lvs (29 devices and 13 ports), pex, the locked bandwidth row (942.7 MHz at ss_hot, at least 500 MHz) and the dummy-gate fault. The drawn area is 2893.4 um2 (58.4 x 49.5 um), and the extraction adds 167 fF of wiring capacitance. Against the schematic the extraction costs about 13 % of bandwidth at tt (1115 against 1286 MHz in single `signoff sim` runs of the ac bench at adcf6c4, with and without `--schematic`), mostly on rgcm and rep.

![tia_core layout](doc/img/layout_tia_core.png)

## Use

You need the `signoff` command, the project's sign-off tool, installed on this machine with ngspice 45, Magic and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows stand in signoff/pending, the last line is `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make` | runs the whole circuit at tt (frequency response and PRBS7 eye) and draws both into build/plots |
| `make test` | what CI runs: the pytest tests, then the layout, then `signoff run` on signoff/liftia.toml, signoff/core.toml and signoff/crossings.toml, then the pending list |
| `make layout` | draws tia_core into build/gds/tia_core.gds (needs Magic and gdstk) |
| `make layout-plot` | draws the layout and its picture doc/img/layout_tia_core.png |
| `make headroom` | lists Vds - Vdsat of every MOS at ss_cold and ss_hot (`make headroom-crossings` at the crossings) |
| `make crossings` | runs the block and whole-circuit benches at the crossings and writes their table into doc/crossings.rst |
| `make junction` | compares the followers' estimated p-well junction with the kit's diode in the ac bench at every corner and crossing |
| `make tables` | builds the gm/ID and fT tables in build/tables and their plots in doc/img |

CI installs the Python packages of requirements.txt (numpy, scipy, matplotlib, spicelib, control, gdstk, pytest) into build/venv. Run `make layout` with that environment on your PATH. Raw files are read with spicelib's RawRead, a maintained reader of ngspice raw files.

## Files

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE file a block |
| benches/ | plain ngspice decks, the shared bench fixture, the PRBS7 source (generated by scripts/prbs7.py) and eye.py |
| scripts/ | gm/ID tables, headroom listing, PRBS7 generator, plots, the tia_core layout and its picture |
| signoff/ | the configurations (whole front end, crossings, drawn core), the locked limits and the pending list |
| tests/ | pytest tests of eye.py and of the bench figure reader (scripts/sim.py), their cases in tests/cases, and the planted faults |
| doc/ | the design review table, the design failures, the crossings, the plots |
