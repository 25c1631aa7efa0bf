# pangap: low-noise bandgap reference, IHP SG13G2

pangap is a 1.04 V bandgap reference hard macro for the synthesizer and data converters of a sub-GHz radio. VREF is the voltage of one npn13G2 diode plus four stacked ΔVBE stages, each a pair of npn13G2 at a current-density ratio of 64. The stages are summed rather than one ΔVBE being amplified by a resistor ratio, so their noise adds in power and the output noise is 46 nV/rtHz at 100 kHz. A 5-bit code trims the temperature slope at test, from two readings at 27 C and 85 C, and a 4-bit code sets the curvature correction to a fixed design value. The macro runs from 3.0 to 3.6 V and draws 0.28 mA at the typical corner and at most 0.51 mA with enable high, and under 0.06 µA with enable low.

## Electrical characteristics

vdd = 3.0 to 3.6 V, T = -40 to 85 C, trim_curv = 12, trim_slope as returned by the trim procedure, VREF loaded with 2 pF, unless stated. Minimum and maximum are the extremes over the three sign-off corners and the six crossings of those corners, or over the 30-sample mismatch run at tt_27c_3v3 where stated. Typical is tt_27c_3v3.

| corner | MOS | resistors | capacitors | HBT | vdd | T |
|---|---|---|---|---|---|---|
| tt_27c_3v3 | tt | typical | typical | typical | 3.3 V | 27 C |
| ss_m40c_3v0 | ss | wcs | wcs | wcs | 3.0 V | -40 C |
| ff_85c_3v6 | ff | bcs | bcs | bcs | 3.6 V | 85 C |
| crossings | ss | wcs | wcs | wcs | 3.6 V | -40 C |
| | ff | bcs | bcs | bcs | 3.0 V | 85 C |
| | ss | bcs | bcs | bcs | 3.0 V | -40 C |
| | ff | wcs | wcs | wcs | 3.6 V | 85 C |
| | ss | wcs | wcs | wcs | 3.0 V | 85 C |
| | tt | bcs | wcs | wcs | 3.0 V | -40 C |

The figures at the sign-off corners are from `make signoff` (signoff run of signoff/pangap.toml) on this version, and those at the crossings from `make crossings` (records/pangap_crossings.toml) on this circuit, with the phase margins from its stability bench alone (`signoff sim` at each crossing) on this version; both with every cell extracted from its layout. The source column names the bench and, for each extreme, where it occurs.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VREF, design codes | trim_slope 16, at the corner's temperature | 1.042 | 1.043 | 1.055 | V | op bench; min at ss, -40 C, 3.0 V, bcs; max at tt, -40 C, 3.0 V, bcs resistors (crossings) |
| VREF after trim | 27 C, 30 mismatch samples, each trimmed on its own readings | 1.0393 | 1.0429 | 1.0468 | V | trim bench, mismatch run |
| VREF spread after trim | sigma/mean, 30 samples | | | 0.173 | % | trim bench, mismatch run |
| box temperature coefficient after trim | -40 to 85 C | | 3.1 | 5.9 | ppm/C | trim bench; max at ss, -40 C, 3.0 V, bcs (crossings); 3.6 at ff_85c_3v6 |
| the same over mismatch | 30 samples at tt_27c_3v3 | | | 6.6 | ppm/C | trim bench, mismatch run |
| output noise density | 100 kHz, slope codes 16 and 0 | | 46.1 | 53.4 | nV/rtHz | noise bench; max at ss, 85 C, 3.0 V (crossings) |
| integrated output noise | 10 Hz to 100 kHz | | 18.9 | 21.9 | µVrms | noise bench; max at ss, 85 C, 3.0 V (crossings) |
| PSRR | DC, slope codes 16 and 0 | 63.1 | 66.3 | | dB | psrr bench; min at ff, 85 C, 3.0 V, bcs (crossings) |
| PSRR | 10 kHz, slope codes 16 and 0 | 53.1 | 53.9 | | dB | psrr bench; min at ff, 85 C, 3.6 V, wcs (crossings) |
| settling after power-up | within 1 % of final, from the end of a 10 µs vdd ramp, -40 and 85 C, slope code 16 | | 7.6 | 10.2 | µs | startup bench; max at ss, -40 C, 3.6 V (crossings); 9.4 at ss_m40c_3v0, -40 C |
| the same, 1 ms ramp | | | 0 | 0 | µs | startup bench, every corner and crossing |
| supply current | after start-up, enable high, slope code 16 | 158 | 284 | 509 | µA | op bench; min at ss_m40c_3v0, max at ff_85c_3v6 |
| output resistance | DC, 1 µA load step, 27 C | 5.2 | 6.8 | 8.3 | kΩ | model bench, stack block run, tt_27c_3v3; ss and ff from `make records` |
| slope trim step | 27 C, neighbouring codes | 2.284 | | 2.299 | mV | model bench, VBE1 block run, tt_27c_3v3 (the model gives 2.278 to 2.299) |
| slope trim range about code 16 | 27 C, codes 0 and 31 | -36.7 | | +34.4 | mV | model bench, VBE1 block run, tt_27c_3v3 |
| sum of the four ΔVBE stages | 27 C, slope code 16 | | 444.1 | | mV | op bench, tt_27c_3v3 |
| phase margin of the four stage buffers | slope code 16, referred to the loop phase at DC | 74.1 | 79.5 | | deg | stability bench, stage 4 at each; min at ss, -40 C, 3.0 V, bcs (crossings); 75.2 at ss_m40c_3v0 |
| model against transistors | VREF, -40 to 85 C, trimmed code | | 0.032 | | mV | model bench, tt_27c_3v3 |
| model against transistors | output noise at 100 kHz, slope codes 16, 0 and 31 | | 0.08 to 0.27 | | % | model bench, tt_27c_3v3 |

The limits that the specification sets on these figures are given in the README's results table.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | ground and substrate |
| vref | analog output | reference voltage; drive a capacitive, high-impedance load (a MOS gate or a buffer input) |
| trim_slope[4:0] | digital input, static, 1.2 V logic | slope trim code; 16 is the design centre |
| trim_curv[3:0] | digital input, static, 1.2 V logic | curvature mix x = code/32; drive to 12 (1100) |
| enable | digital input, 1.2 V logic | high runs the macro, low powers it down |
| ready_n | open-drain output | pulled low by the ready logic once the macro has started, without watching VREF (section Power-down and wake-up); pull it up to the logic supply outside the macro |

Every control input is received on the 3.3 V supply at the levels of the kit's 1.2 V logic: high at 1.08 V or more, low at 0.12 V or less. It has no pull resistor, so it must be driven (for example from a register or fuses read into one at 1.2 V). A trim input draws at most 2 µA for each high bit with enable high (an hv NMOS against a PMOS load taken from the core's mirror line) and nothing with enable low, when its receiver output is held at vss. The enable receiver draws about 1 µA with enable high (an hv NMOS against a 2.4 MΩ pull-up, followed by a Schmitt trigger) and nothing with enable low. A register that resets to zero gives slope code 0 until it is loaded, so load the trim code before enable rises, and keep the trim inputs static while VREF is used. ready_n is an hv NMOS whose gate is held to vss by 2 MΩ, so it is released whenever the macro is off or unpowered and until its ready logic passes; a 100 kΩ pull-up to the 1.2 V supply draws no current while the macro sleeps. In the netlists and the model the buses are single nets, trim_slope_4 to trim_slope_0 and trim_curv_3 to trim_curv_0.

## Output

The last summing stage drives vref directly, with an output resistance of about 6.8 kΩ at 27 C, which is set by the transconductance of its eight-emitter array. A DC load of 1 µA therefore lowers VREF by about 6.8 mV, and VREF should be buffered before it feeds a resistive load. The output is stable with the 2 pF load of the sign-off benches. At slope code 16 each stage buffer has a phase margin of at least 74.1 degrees over the corners and crossings, with unity loop gain between 0.68 and 1.6 MHz.

## Trim

The slope is trimmed once, at wafer or final test, with trim_curv at 12:

1. Set trim_slope to 16 and trim_curv to 12.
2. Read VREF at 27 C and at 85 C with a meter whose input draws no more than a few nA.
3. Run `pangap::trim_code v27 v85 12 $pangap::design` (tcl/trim.tcl, with the design constants of tcl/design.tcl). It returns the slope code whose chord slope from 27 to 85 C is nearest the design's target, using the DAC table and NF(T) of the npn13G2.
4. Program that code into trim_slope.

A part whose readings would need a code beyond 0 or 31 gets the end code and a flag ("low" or "high"), and should be rejected. Missing, garbled, non-decimal or non-physical readings (VREF outside 0.8 to 1.4 V, a chord slope beyond ±1 mV/K) are refused with a message, never turned into a code.

```
package require pangap::trim
source tcl/design.tcl
pangap::trim_code 1.0430 1.0433 12 $pangap::design
```

Each slope code moves VREF by 2.28 to 2.30 mV at 27 C, and the range is -36.7 to +34.4 mV about code 16, which covers the mismatch spread of the untrimmed part (sigma 6.9 mV at 27 C in the 200-sample run of `make mismatch-trim` at tt_27c_3v3, design notes, Mismatch runs). That run returned codes 8 to 23 and flagged no part, and the 30-sample mismatch run of `make signoff` returned codes 8 to 23. At the crossing of bcs resistors with wcs capacitors and HBT (tt, -40 C, 3.0 V) the design part trims to code 7, so about 1.3 % of the parts made there would need a code below 0 and be flagged (an estimate from the 200-sample spread, not a simulation).

## Start-up and supply

The PTAT core has its own start-up circuit, which releases once the core current flows and then draws less than 1 % of the core branch. A preset timer holds the filtered bias and mirror gates at their unfiltered lines until the bias chain has settled, and charges the 26 pF on the VBE1 node during that time, so that no filter relaxes after release. At slope code 16, VREF overshoots by up to 26 % (1.32 V, ss_m40c_3v0 at 85 C) during a 10 µs ramp and settles within 9.4 µs of the end of the ramp at both temperature ends of each sign-off corner and within 10.2 µs at every crossing (startup bench). After a 1 ms ramp VREF has settled before the ramp ends and does not overshoot. At other slope codes, such as 15, VREF undershoots after the preset releases and settles later: at code 15, the trimmed code of ss_m40c_3v0, it falls to 1.028 V at 85 C and settles 14.7 µs after the end of the ramp, against 8.7 µs at code 16 (`signoff sim` of the startup bench at slope code 15, and `make signoff`). Supply dips and sags are simulated by the enable bench (section Power-down and wake-up).

Supply rejection is at least 63.1 dB at DC and 53.1 dB at 10 kHz over the corners and crossings, at slope codes 16 and 0.

## Power-down and wake-up

With enable low, every bias line goes to its off rail (vbp, vbpc, vbps, vbq, vbqc, vbr and p2d to vdd, vbn and vbnc to vss), the PTAT core's start-up pull-up is cut, the anodes of the core's diodes and of VBE1 and VREF are pulled to vss, the trim receiver outputs are held at vss, and the preset timer is lifted. The macro then draws leakage only: at most 0.050 µA at ff_85c_3v6, 85 C and 2 to 4 nA elsewhere, with every trim bit low or every bit high, read 1 s after a power-up with enable low (enable bench, sequence 5; the figure includes 1 pA from each node's 1e-12 S simulator shunt). When enable rises, the start-up and the preset run as after a supply ramp.

enable is received by an hv NMOS against a 2.4 MΩ pull-up and a Schmitt trigger, which ignores a low pulse shorter than its delay. In the width sweep (enable bench, sequence 2), pulses of 30 to 190 ns change nothing at every corner and temperature, and ready_n rises only for the 250 ns pulse at ff_85c_3v6, 85 C, and falls again 3.4 µs later. The lift of the preset timer follows enable and is not latched, so a pulse near the receiver's delay can re-arm the timer only in part; in every run of the enable bench, all at slope code 16, ready_n is high whenever VREF is more than 1 % from its settled value (row ready_vref_error). After a 20 µs power-down (sequence 1), VREF is within 1 % of its final value 5.7 to 11.3 µs after enable rises at slope code 16. ready_n is the AND of enable, the timer's release, a live check of the bias current and a supply check with hysteresis (set for 2.90 V rising and 2.75 V falling by its divider ratios), with a delay of a few microseconds on its falling edge only. It rises as soon as enable falls, before the switches act. At slope code 16 it stays above 99.9 % of the logic supply during a supply ramp from 0 V until VREF is within 1 % of its settled value.

ready_n does not watch VREF. At slope code 16 its delay outlasts the settling of VREF, but at codes where VREF undershoots after the preset releases (section Start-up and supply), VREF recovers more slowly than the delay. At slope code 15 at ss_m40c_3v0 and 85 C, ready_n falls 13.7 µs after the end of a 10 µs ramp while VREF is still 1.10 % below its settled value, and after a 20 µs power-down VREF is within 1 % only 15.0 µs after enable rises, 0.4 µs after ready_n falls. At slope code 14 at ff_85c_3v6 and 85 C, VREF is 0.997 % off when ready_n falls (`signoff sim` of the enable bench, sequence 1, at each of those codes). ready_n low is therefore not by itself a sign that VREF is within 1 % at every slope code.

| parameter | conditions | min | max | unit |
|---|---|---|---|---|
| supply current, enable low | every trim bit low or high, -40 and 85 C | 0.002 | 0.050 | µA |
| enable receiver current | enable high | 0.72 | 1.92 | µA |
| VREF within 1 % after enable rises | after 20 µs low, slope code 16 | 5.7 | 11.3 | µs |
| time to ready_n low | from the end of a 10 µs ramp, an enable pulse or cycle, or a supply dip, slope code 16 | 3.1 | 21.8 | µs |
| largest VREF error while ready_n is low | ramp, enable cycle and pulses, dip to 1.0 V for 20 µs, sag from 3.6 to 1.5 V over 300 µs, slope code 16 | | 0.91 | % |
| current of a power-down switch with enable high | share of the branch it touches | | 0.0003 | % |

The figures in the table come from all 30 runs of the enable bench at the three corners, -40 and 85 C, at slope code 16 (`make signoff`). The plot below shows the enable cycle and the supply dip at every corner at that code.

![enable cycle and supply dip](plots/enable_timing.png)

The Verilog-A model has no wake-up time: its VREF and ready_n follow enable at once (section Model).

## Curves

All curves below come from the same `make signoff` run, drawn by `make plots` (tools/plots.py).

![VREF against temperature after trim](plots/vref_temp.png)

![output noise density](plots/noise_density.png)

![supply rejection against frequency](plots/psrr.png)

![start-up after a 10 µs ramp at slope code 16](plots/startup.png)

![slope trim step against code](plots/trim_step.png)

## Layout

Every leaf cell is drawn, each by its own Magic script (layout/CELL.tcl). Each is checked with zero DRC errors against the kit's KLayout deck and matches its schematic in netgen (signoff run of signoff/CELL.toml), and the whole-circuit figures above are from every cell extracted. The macro is not assembled yet, so it has no outline or pin placement, and the routing between the cells is stood for by estimated wire loads.

| cell | size (µm) | area (µm²) | matching |
|---|---|---|---|
| pangap_dvbe, four in the macro | 354.4 by 134.2 | 47 563 | Q1 in the centre of its eight Q8, PMOS sources and cascodes common-centroid with dummies, split sink interdigitated, buffer pair common-centroid |
| pangap_ptat | 129.6 by 99.0 | 12 826 | Q1 in the centre of its eight Q8, the PMOS mirrors common-centroid with dummies |
| pangap_iptat | 175.9 by 52.4 | 9 215 | the mirror pairs interdigitated with dummies, the four rppd segments side by side |
| pangap_vbe1 | 253.9 by 269.0 | 68 294 | the DAC's binary mirror units in one common-centroid array with dummies, the diode beside its capacitors, the receivers and logic apart from both |

The cells add up to 0.28 mm² before the rails and wiring of the macro.

![the drawn summing stage](plots/pangap_dvbe_layout.png)

![the PTAT core](plots/pangap_ptat_layout.png)

![the IPTAT cell](plots/pangap_iptat_layout.png)

![VBE1](plots/pangap_vbe1_layout.png)

| stage port | function |
|---|---|
| vdd, vss | supply and ground |
| vbp, vbpc | PMOS source and cascode bias, from the filtered copy vbps of the core |
| in | stage input, VBE1 or the previous stage's output |
| out | stage output, in + ΔVBE |
| k | node K, held at the input by the stage buffer |
| sense | the buffer's feedback point, tied to k in the macro; the stability bench breaks it |

## Model

models/pangap.va is a Verilog-A model of the macro for OpenVAF, with the same pins. It covers the trim codes, temperature, the output resistance and white and 1/f output noise, with parameters fitted by the model bench from block runs at the corner of the run. At tt_27c_3v3 it agrees with the transistors within 0.032 mV over -40 to 85 C at the trimmed code, within 0.070 mV at slope codes 0, 10, 21 and 31 and trim_curv 11 and 13 between its fit temperatures, and within 0.3 % in noise at 100 kHz at slope codes 16, 0 and 31. The VBE1 part of its noise has the pole of the diode's conductance with the capacitance on vbe, which moves with the slope code. It reads the trim pins and enable against 0.6 V. VREF and ready_n follow enable with no delay, because OpenVAF has no working timer or transition filter, so the model has no wake-up time, no start-up and no supply dependence but the release of ready_n without a supply. The README gives its use in a system simulation, and doc/records.md holds the long records made with it.
