# Design notes

Each entry is a failure met while designing pangap, with its cause and the fix. Figures name the run that made them. "Schematic" means the xschem netlists of the four leaf cells under the hand-written levels, with the kit's automatic junction areas and the wire loads estimated in pangap_core.

## Kit checks before the core

The rhigh resistor of the PTAT core was measured alone before the core relied on it (`make resistors`, tt): 13.96 kΩ at 27 C for w = 2 µm, l = 19.6 µm, and -2319 ppm/K from -40 to 85 C, as the architecture assumed. The rppd of the IPTAT cell moves by +165 ppm/K. A single rhigh gives 15.21 nV/rtHz at 100 kHz in `.noise`, equal to 4kTR, so the poly resistors make thermal noise and the noise figures can be trusted on that point.

## IPTAT cell: no room for an amplifier

The first plan copied VBE onto the rppd resistor with a PMOS-input error amplifier and an NMOS follower. The amplifier's output has to sit one NMOS gate-source drop above VBE (1.3 V at tt), which is as high as the PMOS pair's own tail node, so the pair had 0.14 V or less across it at tt and none at ss, -40 C. The cell was changed to a mirror loop: an NMOS diode M1 stacked on the diode Qd and an NMOS follower M2 on the resistor, forced to equal currents by a cascoded PMOS mirror. Equal currents give equal gate-source drops, so the resistor sees VBE. The loop's gain is 0.63 at tt (stability bench), below one, so it needs no compensation.

## IPTAT cell: zero state and late start

The mirror loop has a zero-current state, and the cascode gate vbqc starts near vdd, which holds the PMOS cascodes off. With trickles of 1/100 of Iu into g1 and into the vbqc bias, the IPTAT current came in only 33 µs after power-up at -40 C, and VREF settled 45 µs after the end of a 10 µs ramp (startup bench, tt). Both trickles were raised to 1/10 of Iu (3 µm by 6 µm PMOS on vbp). The loop is now up before the ramp ends. The extra 0.4 µA in M1 shifts the VBE copy by a few millivolts, which the characterisation below includes.

## PTAT core: start-up released on the wrong signal

The first start-up released when the diode node d1 rose, which it also does with almost no current in the core, because M1 is then in weak inversion. While the stage gates loaded vbp with about 20 pF the core kept going after the start-up let go, but with the stage bias isolated (below) it fell back to nearly zero current with the start-up already released, and VREF stayed near 0.15 V. The release device S2 now senses current: two NMOS units on vbn pull the start-up node low only once the core carries about half of the weak pull-up's current. In the zero state vbn is zero, so the start-up acts. The release current after settling is below 2e-5 % of the core branch at tt (startup bench, row startup_release).

## Core noise through the summing stages

The noise bench at tt gave 49.6 nV/rtHz at 100 kHz, 18.5 nV of it from the PTAT core's own devices. An AC current injected on vbp reached VBE1 at 0.54 kΩ but each stage output at 4.3 kΩ at 100 kHz. The 9:1 source and the sink share vbp, so the current ratio of Q1 to Q8 holds, but the whole stage current moves, and the buffer holds node K less firmly as its loop gain falls with frequency. The stages now take their gates from vbps, a copy of vbp behind 300 kΩ of rppd with 5 pF to vdd inside pangap_ptat. This also takes 16 pF of gate capacitance off the core's loop. The output noise fell to 46.2 nV/rtHz (noise bench, tt, schematic).

## Settling after a 10 µs ramp: first three attempts

The settle row (at most 20 µs after a 10 µs ramp) was missed at tt in the first integration. Three attempts are recorded.

| attempt | change | settle_us at -40 C | settle_us at 85 C |
|---|---|---|---|
| start | first integration | 26.4 | 45.3 |
| 1 | vbqc trickle raised to 1/10 of Iu | not run | 31.4 |
| 2 | g1 trickle raised to 1/10 of Iu | 20.3 | 31.4 |
| 3 | stage bias behind an RC filter, current-sensing start-up, VBE1 gate filters returned to vss | 24.4 | 24.1 |

All figures are from the startup bench at tt_27c_3v3 on the schematic. The third attempt left 24.4 µs at tt and 28.4 µs at ss_m40c_3v0, -40 C. Its start-up waveforms showed the cause. With the filter capacitors CF1 to CF3 on vss, the PMOS mirror gates of the VBE1 cell were held low at power-up, so I1 ran far above its value. VREF overshot its final value by 13 % (1.184 V at 25 µs, ss_m40c_3v0, -40 C) and then relaxed with the filters' 4 µs. The same capacitors held the gates still while vdd moved, so the PSRR bench gave 66.3 dB at DC but 23.7 dB at 10 kHz (tt).

## Settling and supply rejection: filter presets

The filter capacitors CF1 to CF3 now go to vdd, the source of the PMOS mirrors they filter, and the 6 pF capacitor CV2 moved from vbe to vss, so all 26 pF on vbe go to vss. A preset then holds every filtered gate at its unfiltered line until the bias chain has settled. The preset signal preset_n comes from a timer in pangap_vbe1. CT (1.9 pF to vdd) is lifted with the supply ramp, MT, a small copy of the mix current, discharges it once the bias chain runs, and three inverters give preset_n. While it is low, PMOS switches join vbp_f, vbq_f and p2g to their unfiltered lines and vbps to its source. MB pushes about 4 Iu into vbe to charge its 26 pF, and MH with MHN, a short-channel diode and sink pair on p2d, make p2d slew about eight times faster. The vbp_f and vbps presets are fed from vbr, a four-unit replica of the core's vbp device inside pangap_ptat, because filters hung on vbp itself loaded the core and slowed its start. After the release a weak pull-up holds vbr at vdd, so MB and the replica are off and no new device draws idle current.

The attempts below are settle times after the 10 µs ramp from copies of the startup deck, schematic.

| attempt | change | result |
|---|---|---|
| 4 | preset held by a node charged from the start-up node st, vbp_f preset from vbp | never asserted, because st reaches only 1.2 V during the ramp: 54 µs at tt, 69 µs at ss |
| 5 | timer capacitor to vdd discharged by a copy of the core current, presets from vbp | 41 µs at tt, 52 µs at ss: p2d slewed its gate capacitance slowly and vbe charged 26 pF from 1 µA |
| 6 | p2d helpers and a vbe boost fed from vbp | 17.2 µs at tt, -40 C, 21.7 µs at tt, 85 C, 27.8 µs at ss: the filter capacitors on vbp slowed the core |
| 7 | replica line vbr for the presets, timer on the core current | 2.6 µs at tt, -40 C but 16.0 µs at tt, 85 C and 16.7 µs at ss: the timer released before the p2d chain had settled |
| 8 | timer driven from vbq | 7.4 to 8.2 µs, but the DC operating point failed ("timestep too small" in the psrr and noise benches), because vbr was left floating in the preset state |
| 9 | weak always-on PMOS pull-up as the timer | released far too early (44 µs at tt, -40 C), DC operating point still failed |
| 10 | the present timer with one inverter and the vbr pull-up gated by the timer node | the pull-up came on before the switches let go and restarted the core: 41 and 56 µs at tt |
| 11 | three inverters, weak pull-up on the middle stage (the present circuit) | 7.0 and 5.1 µs at tt, 9.1 and 8.0 µs at ss_m40c_3v0, 3.9 and 2.8 µs at ff_85c_3v6 (-40 and 85 C) |

The timer follows the mix current rather than a settled-bias check, and releases about 2 µs after the bias lines have settled at tt, -40 C. The current of every preset switch, of MB and of the timer after settling is printed by the startup bench and held below 1 % of the VBE1 diode current by the row preset_release. PSRR at 10 kHz is now 58.6 dB at worst over the three corners and slope codes 16 and 0 (psrr bench, schematic stages), held by the row psrr_10k. VBE1 at code 16 moved by +0.26 mV, so the trim centring was not repeated.

## Summing stage

A Miller capacitor alone gave the buffer about 37 degrees of phase margin because of its right-half-plane zero. A 3.6 kΩ rppd in series, near 1/gm of the shunt, gives 79.5 to 83.7 degrees referred to DC at about 1 MHz (stability bench, tt, every leaf extracted). The sink's cascode gate is made inside the cell from its reference current through a 75 kΩ rhigh, because the common vbnc line put the sink cascode in triode at ff_85c_3v6 with the low stage-1 input. The vbn and vbnc ports of pangap_dvbe were therefore unused and were removed. The stage's white noise is 21.7 nV/rtHz in its block bench against a budget of 20, set by the buffer pair and its load.

## Summing stage: excess over the ideal ΔVBE

Each stage adds about 1.4 % more than NF(T)·VT·ln 64, which puts the sum of the four stages at 444.1 mV against 438.0 mV at 27 C (op bench, tt). The stage bench (benches/stage.sp) runs stage 1 on the real bias cells and VBE1, loaded by a second stage. Its first version ran on the schematic stage, where every Q8 can be probed by name, and split VOUT - VIN into the buffer offset (K - IN), the drops on Q1's and Q8's emitter and base resistances (terminal VBE less the model's internal VBE), the 8:1 split (emitter currents), the base currents (collector against emitter current ratio) and the rest of the intrinsic ΔVBE. The split was 8 to within 0.01 % at every sign-off corner and at -40 and 85 C, and the four stages of the whole circuit agreed with each other within 5 µV (an operating point of the op bench's circuit at tt), so the excess is no ratio error and no size was changed. The extraction of the drawn stage renumbers the eight Q8, so the bench now prints only the figures that need no Q8 by name (ΔVBE, excess, buffer offset, Q1 current and heating).

The shares below take one model effect out at a time from the dvbe devices alone (kit card copied with re, rbx and rbi near zero, ver or ikf made very large, or selft = 0) at tt_27c_3v3 and 3.3 V. These runs are diagnostics outside the sign-off configuration. The remainder is the interaction of the effects, mostly of the emitter resistance with the self-heating.

| cause | -40 C | 27 C | 85 C |
|---|---|---|---|
| Q1 emitter resistance (28.5 Ω at 8·Iu) | 0.66 mV | 0.89 mV | 1.14 mV |
| base resistances | 0.00 mV | 0.00 mV | 0.01 mV |
| base-charge modulation by VBE (ver = 5.3 V) | 0.31 mV | 0.52 mV | 0.75 mV |
| high injection in Q1 (ikf = 2.25 mA for Nx = 1) | 0.16 mV | 0.32 mV | 0.53 mV |
| self-heating of Q1 (0.20, 0.27 and 0.35 K) | -0.21 mV | -0.29 mV | -0.37 mV |
| buffer offset, systematic | 0.01 mV | 0.01 mV | 0.02 mV |
| base currents | 0.00 mV | 0.01 mV | 0.01 mV |
| 8:1 split | 0.00 mV | 0.00 mV | 0.00 mV |
| interaction | 0.03 mV | 0.05 mV | 0.07 mV |
| excess of the stage (excess_mv) | 0.96 mV | 1.51 mV | 2.16 mV |

With all five model effects taken out, the stage gives 109.53 mV against the ideal 109.50 mV at 27 C. Every share is physics of the npn13G2 at Q1's current density. The base-charge term comes from the card's reverse Early voltage, because the Q1 junction sits 110 mV higher than each Q8 junction. Self-heating lowers VBE(Q1) and so takes away from the excess. The excess grows faster than T (0.55 mV from -40 to 27 C, 0.65 mV from 27 to 85 C), which bends VREF by about 0.4 mV over the range for the four stages. trim_curv and the slope trim take it up, and the model carries it because its stage parameters come from simulated ΔVBE at three temperatures. By the card's scaling of re and ikf with Nx, Q1 and each Q8 at Nx = 2 would halve the resistance and high-injection shares at the cost of area. This was not simulated or done, because the layout is drawn from the present schematic.

## Layout of the summing stage

layout/pangap_dvbe.tcl draws the stage in Magic (354.4 by 134.2 µm, 47 563 µm²). The PMOS source row is one strip of 28 fingers with a dummy at each end, with the anode, reference and tail fingers placed symmetrically about the reference pair in the centre. The cascode row repeats that order. The buffer pair MP1 and MP2 is drawn as ABBA pairs, the split-sink pair MNR and MNS and the load pair ML1 and ML2 as ABBA on shared diffusion, and their cascodes as A-BB-A. Q1 sits in the centre of a 3 by 3 array of the kit's npn13G2 cells with the eight Q8 around it. The dummies are separate devices about 1 µm beyond the end fingers, and MP1, MP2 and the NMOS pairs have none.

Four problems were met while drawing it:

- The Miller capacitor of 120 by 120 µm breaks MIM.g, which allows at most 5625 µm² for one MIM. It is now four 60 by 60 µm capacitors in parallel in the schematic and the layout, 0.4 % more capacitance through the perimeter term.
- Magic's MOS generator with conn_gates 1 puts the end finger's gate metal2 0.15 µm from the outer stripe (M2.b), so the gates are joined on metal3 instead.
- Magic's cap_cmim generator clips w and l to 30 µm unless wmax and lmax are cleared.
- Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so the script adds them after `gds write` with a short klayout.db step.

The extraction carries 1.70 pF of wiring capacitance (figure pangap_dvbe.wiring_fF of `signoff run signoff/pangap_dvbe.toml`). It renumbers the eight Q8 instances, while Q1 keeps its name, so the stage bench probes Q1 alone. With all four stages extracted the op bench at tt gave VREF 1.0427 V against 1.0428 V on the schematic, before the filter presets were added.

## Layout build that passed a broken stage

Magic stops a script at its first Tcl error but still exits 0, and the layout script writes the GDS before it adds the EXTBlock and nSD marks with KLayout's Python. With PYTHON_EXE unset the script stopped at that step, `make layout` tested only that the GDS existed and passed, and the extraction then had no RB and no R1. Every bench of the whole circuit ran a stage without its sink bias and with a floating Miller network (VREF 2.4 to 3.0 V, noise and psrr stopped with "timestep too small", one startup run took 22 minutes). The build now fails on any line of Magic's log that reports an error and on a GDS without both marks (layout/marks.py), and removes the GDS in either case. .ci/run checks that PYTHON_EXE is set and imports klayout.db. tests/layout.test builds the stage in a copy of the tree with PYTHON_EXE unset and with a Tcl error placed after `gds write`, and both builds fail.

## Kit rules measured by the project

layout/rules.py measures two of the kit's rules on a drawn GDS with KLayout's Python, beside the kit's deck that signoff's drc runs. For LU.b it grows the substrate ties (pSD active outside an NWell) by round growth and searches the smallest growth that covers every N+ area outside an NWell (active without pSD, leaving out the npn13G2 areas under nSD:block), which is the largest distance from any part of an N+ area to a tie. For the space beside wide lines it takes the parts of each metal wider than the class's width and measures, without shielding, the least distance to any other metal of the same layer over a parallel run above the class's run. A class with no wide line prints its count and no space.

The kit's deck was run on the test layouts of tests/rules.test (run_drc.py in the kit's KLayout folder, one case at a time). It passed four layouts that break the rules as the specification words them: two 1 µm wide Metal1 lines 0.2 µm apart over 20 µm, two 12 µm wide Metal2 lines 0.4 µm apart over 20 µm, a 0.2 µm notch beside a wide Metal1 leg, and an N+ area whose far end lies 21 µm from its tie. The deck measures a wide line against its own metal with shielding on, so the metal's own edges hide a neighbour that is itself wide, and it flags an N+ area only where no part of it lies within 20 µm of a tie. It does flag a narrow neighbour (Metal1 at 0.21 µm, Metal2 at 0.23 µm over 1.1 µm, TopMetal2 at 4 µm). The first version of rules.py made the same error as the deck and read 0.5 and 1.78 µm on the stage instead of 0.28 and 0.6 µm. On the drawn stage every figure meets its limit, so the deck and the project's rows do not disagree there. The 0.6 µm between the Metal5 bottom plates of the Miller capacitors is exactly the limit for lines wider than 10 µm.

## Trim curvature and the centre code

`make characterise` sweeps each trim_curv code at tt from -40 to 85 C at slope code 16 and predicts the other slope codes by adding NF(T) VT(T) ln D from the DAC table. The first run, at trim_curv 10, put the zero-TC point at code 12 with 27.7 ppm/C at code 16, and the lowest box over all trim_curv codes at trim_curv 12, code 14 (1.1 ppm/C). The design trim_curv was set to 12, and code 16 was centred there by scaling the VBE1 mirror output MN2 (and MN2B with it) by D(14)/D(16) = 0.841, from 41.52 µm to 34.92 µm. After the later changes to the bias cells the run gives the table below, with the design value at code 16.

| trim_curv | best code | box (ppm/C) | at code 16 (ppm/C) |
|---|---|---|---|
| 0 | 6 | 3.93 | 73.8 |
| 4 | 10 | 4.72 | 49.4 |
| 8 | 13 | 3.53 | 25.6 |
| 10 | 14 | 2.56 | 13.9 |
| 11 | 15 | 1.57 | 8.1 |
| 12 | 16 | 2.28 | 2.3 |
| 13 | 16 | 3.67 | 3.7 |
| 14 | 17 | 2.20 | 9.3 |
| 15 | 18 | 1.15 | 15.1 |

At trim_curv 12 and code 16 the simulated box is 2.28 ppm/C with a chord slope of 4.335 µV/K from 27 to 85 C, which is the target slope in tcl/design.tcl. One trim_curv step moves the zero-TC code by about one slope code, so the range keeps that step either way as DR2 asks. The box varies between 1.2 and 4.7 ppm/C over all trim_curv codes, so the choice is not sharp.

## VBE1 DAC margins

The DAC follows D = 2^((code - 16)/8). Bits 3 and 4 are unit segments of the output mirror (x 2 and x 4), and bits 0 to 2 are fitted widths (MN2B, MM1E, MN1D). The first estimate of the step, 2.2856 mV, took NF·VT from the card (NF = 1.018). The diode runs of the model bench measure VBE1 itself, and the slope of VBE1 against ln I1 at 27 C is 26.47 mV, an effective NF of 1.0234, so the steps were 0.7 % larger than estimated. Bit 0 was 0.45 % above its ideal weight, and the largest step was 2.304 mV against the 2.3 mV of the plan. MN2B was narrowed from 3.15 to 3.14 µm and MN1D from 13.52 to 13.48 µm, which brought the largest step to 2.2985 mV in the diode run and 2.2984 mV in the model (model bench at tt_27c_3v3). Narrowing MM1E from 1.56 to 1.555 µm as well moved the worst step to code 24 (2.304 mV, because combined codes are not exactly the product of their bits), so MM1E stays at 1.56 µm. The exact 2^(1/8) law gives 2.2934 mV at this NF, so at tt no choice of widths can leave more than 7 µV below 2.3 mV. Mismatch and corner spread will take some steps past 2.3 mV.

The range is -36.7 mV at code 0 and +34.4 mV at code 31 at 27 C. A step of at most 2.3 mV cannot reach +36 mV in 15 steps, so the plan's symmetric range of ±36 mV about code 16 cannot be met together with its step limit. The lower end, which covers the mismatch spread, reaches 36 mV. The DAC table in tcl/design.tcl, which the trim procedure uses, was taken again from the diode run after the change.

## Verilog-A model

models/pangap.va computes VREF as VBE1 + Σ stage_k + V_os, with VBE1 = NF(T)·VT·ln(I1/IS(T)) and I1 = D·[(1 - x)·I_PTAT + x·I_IPTAT], and drives vref through its output resistance. The model bench (benches/model.tcl) fits it at the corner of the run from two block runs on the sign-off netlists, so the extracted stages enter the fit. The diode run holds the bias cells and pangap_vbe1 alone and measures VBE1 and the diode current at slope codes 0, 16 and 31 and trim_curv 0, 12 and 15 at -40, 27 and 85 C, and at every slope code at 27 C. NF0 and TNF come from the slope of VBE1 against ln I1 at each temperature, IS0, XTI and EG from a least-squares fit of ln IS over all points, the PTAT and IPTAT shares from trim_curv 0 and 15, and the bit weights from the single-bit codes. The stack run feeds the four stages from an ideal copy of vbe and measures each stage's out - k (the stage term, fitted as a quadratic through the three temperatures) and k - in (the buffer offsets, V_os), the white and 1/f noise of VBE1 and of the stack at 10 Hz and 100 kHz (the stack fed from a quiet source), the capacitance on vbe, and the output resistance from a 1 µA load step.

Fitted at tt_27c_3v3, NF0 is 1.0234 and TNF 167.5 ppm/K against 1.018 and 150 ppm/K in the card. The fit absorbs self-heating and the difference between VBIC's temperature law and the model's in XTI (5.85) and EG (0.967 V), which are therefore not the card's. The largest difference from the transistors at the trimmed code over -40 to 85 C is 0.034 mV, and 0.063 mV at slope codes 0, 10, 21 and 31 and trim_curv 11 and 13 between the fit temperatures. The model's noise at 100 kHz is 0.1 % from the transistors' (46.2 nV/rtHz), because VBE1 and the stack add in power as the architecture assumes. At 10 Hz the model reads 4.5 % low (1178 against 1233 nV/rtHz), which the 1/f fit through two frequencies allows.

Three faults were found while building the bench, none in the circuit: ngspice numbers its plots with one counter for every analysis, so the noise spectra are read with `setplot previous` rather than by plot name; stdout and stderr written to one file interleave, so ngspice's notes broke printed values and the two now go to separate files; and `echo` prints six digits, too coarse for 2 mV steps on 1 V, so every value is printed with `print` at twelve digits.

## Model noise at other slope codes

The row model_noise compared the model with the transistors only at the trimmed code, slope code 16 at 27 C, where the noise is fitted, so it could not see a wrong law in the code. The model bench now compares the noise at 100 kHz at slope codes 0 and 31 as well (rows model_noise_code0 and model_noise_code31, at most 10 %). The first comparison read 15.6 % high at code 0. The model scaled the VBE1 noise density as 1/I1, but the vbe node carries 25.9 pF, which with the diode's conductance I1/(NF·VT) makes a pole near 189 kHz at code 16, 47 kHz at code 0 and 693 kHz at code 31. In the transistors the diode's own noise at 100 kHz is therefore 14.2 nV/rtHz at code 0, 14.7 at code 16 and 8.6 at code 31, and the model had given twice the code-16 value at code 0.

| attempt | change | error at code 16, 0 and 31 |
|---|---|---|
| 1 | a part of the VBE1 noise held constant with the code, the ideal diode shot noise scaled | not simulated: the ideal shot noise (16.6 nV/rtHz) already exceeds the measured 15.2 nV/rtHz, so the constant part would be negative, and with it clamped to zero code 0 reads 19 % high |
| 2 | the VBE1 white noise as a current scaled with I1 into an internal node of the diode's conductance and the capacitance on vbe, at the level measured at 100 kHz | 1.07 %, 1.01 %, 0.17 % |
| 3 | the same, with the fitted level referred back below the pole | 0.11 %, 0.11 %, 0.27 % |

The third is the present model (model bench, tt_27c_3v3, before the change of simulator options below). The stack run measures the capacitance on vbe through an idle probe (parameter cvbe). It runs the stages from a copy of vbe, so stage 1's input capacitance is left out of cvbe, which is small against 26 pF. The internal node carries no bias, so no DC figure of the model moved.

## Simulator options for every crossing

Two transients stopped with "timestep too small" at crossings that the specification's ranges allow, while every node moved smoothly: the op and startup decks at ff, 85 C, 3.0 V with bcs passives at 11.9 µs in the PTAT core's Q1, and the startup deck on the 1 ms ramp at tt, -40 C, 3.0 V with bcs resistors and wcs capacitors and HBT at 471 µs in Q8a. Both decks had method = gear and reltol = 1e-4, and the other decks had no options. Each failing deck was run again, with the summing stages extracted, under three changes.

| options added | op, ff, 85 C, 3.0 V, bcs | startup, 10 µs ramp, same crossing | startup, 1 ms ramp, tt, -40 C, 3.0 V, bcs resistors |
|---|---|---|---|
| none | stops at 11.9 µs | stops at 11.9 µs | stops at 471 µs |
| trtol = 1 | 47 s, VREF 1.04341 V | 68 s, settle 6.06 µs | 637 s, settle 0 |
| chgtol = 1e-16 | 46 s, VREF 1.04341 V | 67 s, settle 6.05 µs | 632 s, settle 0 |
| method = trap in place of gear | 36 s, VREF 1.04341 V | not run | 575 s, settle 0 |

Both gear variants carry both crossings. On the startup bench at tt_27c_3v3, trtol = 1 cost less than chgtol = 1e-16 (10 µs ramp: 127 and 64 s against 87 and 55 s with no change, where chgtol took 148 and 74 s; 1 ms ramp: 647 and 436 s against 607 and 433 s), so every deck now includes benches/options.spice with method = gear, reltol = 1e-4 and trtol = 1. trap was not taken, because the gear method was chosen earlier against the SG13G2 MOS stalls. The enable bench's power-downs later needed chgtol = 1e-16 as well, so every deck now sets both (Power-down, enable and ready).

The first `make records` after the change stopped in the model bench at ff_85c_3v6: the stack run's operating point at 85 C failed (gmin and source stepping failed, then "timestep too small" in the PTAT core's Q1). The same deck finished with reltol = 1e-3, and with reltol = 1e-4 once the Newton iteration limit itl1 was raised from 100 to 1000. Neither gminsteps = 100 nor abstol = 1e-13 helped. itl1 = 1000 is now in benches/options.spice as well. A higher limit on iterations is not expected to move an operating point that converged within the old one. As a check, the noise deck at ss_m40c_3v0, the psrr and op decks at ff_85c_3v6 and the stability deck at tt_27c_3v3 of the sign-off run were run again with itl1 = 1000 and printed the same values to every digit. The crossings and the long mismatch runs below were started before itl1 was added.

To see how far the change moved the figures, every bench of signoff/pangap.toml except the mismatch samples was run at the three sign-off corners with the old options (`signoff sim` on the commit before the change, `--samples 0`) and compared with `make signoff` on the new options. Every figure of noise, PSRR, stability, the trim bench, the op bench and the model bench agreed to the printed digits. Only the start-up transients moved: settle by at most 0.06 µs (7.11 to 7.05 µs at tt, -40 C), and the preset release current at tt, -40 C by 3.6 % of its own value (1.02e-6 to 0.99e-6 % of the VBE1 current). The stage bench of signoff/pangap_dvbe.toml was not part of the comparison. At ss_m40c_3v0, where CI does not run the model bench, `make records` moved the model's largest difference from the transistors from 0.035 to 0.043 mV at the trimmed code and from 0.064 to 0.072 mV away from the fit points. The model bench's own decks had run at ngspice's default reltol of 1e-3 before, which is the likely cause. At ff_85c_3v6 only the model's noise difference moved, from 0.5 to 0.4 %, and the noise spectrum of doc/records.md moved by up to 1 % below 100 kHz and by up to 6 % above it, with the new VBE1 noise pole of the model.

The first clean-clone run of .ci/run with these options took 31 min 10 s on 8 cores, over the 30 minutes it aims at. The six 1 ms ramps of the startup bench took 514 to 763 s each under CI's load, because the deck's 50 ns step limit held each of them to at least 21 600 steps. The step limit now follows the ramp, 50 ns on the 10 µs ramp and 500 ns on the 1 ms ramp. At ss_m40c_3v0, -40 C the 1 ms ramp then took 284 s on an idle machine (`signoff sim`), and every figure was the same as in the CI run but the preset release current, which moved from 3.09e-7 to 3.05e-7 % of the VBE1 current. The crossings were run with the 50 ns limit.

## Corner crossings

`make crossings` runs every bench once at six crossings of the sign-off corners (records/pangap_crossings.toml). Each row runs at the crossing's own temperature and supply, and the collector-emitter row at the crossing's supply. The start-up rows run after a 10 µs and after a 1 ms ramp, because the 1 ms ramp stopped at the sixth crossing before the simulator options were changed (Simulator options for every crossing). The mismatch run and the rows specified at tt alone are left out. An earlier run, on the circuit before the filter presets, missed settling at the three crossings with wcs passives (30.4, 32.6 and 28.1 µs), because the wcs rppd and MIM corners lengthened the relaxing VBE1 gate filters. The run below is on this circuit with every leaf extracted (reduced netlists, Whole circuit with every leaf extracted), the trim pins driven at vlogic through their receivers and enable high; its verdict is SIGNOFF PASS, and it took about 3 minutes on 8 cores. The phase margins were taken again from the stability bench alone at each crossing (`signoff sim`) once its margin was referred to DC (Slope code and phase reference of the datasheet). The previous run, with the summing stages extracted and the other leaves as schematics, gave the same noise within 0.1 nV/rtHz, 3.5 to 4.5 dB more PSRR at 10 kHz, settling within 1.0 µs and, read from 1 Hz in both, phase margins within 0.1 deg of this run's; it trimmed to codes 16, 15, 15, 15, 16 and 7, and drew 1 to 6 µA less.

| row | limit | ss, -40 C, 3.6 V, wcs | ff, 85 C, 3.0 V, bcs | ss, -40 C, 3.0 V, bcs | ff, 85 C, 3.6 V, wcs | ss, 85 C, 3.0 V, wcs | tt, -40 C, 3.0 V, bcs res, wcs cap and HBT |
|---|---|---|---|---|---|---|---|
| noise at 100 kHz (nV/rtHz) | at most 60 | 46.8 | 44.1 | 38.9 | 52.4 | 53.4 | 38.0 |
| integrated noise (µVrms) | at most 40 | 18.0 | 19.2 | 15.7 | 21.3 | 21.9 | 15.5 |
| box after trim (ppm/C) | at most 30 | 1.1 | 3.8 | 5.9 | 1.3 | 0.8 | 1.4 |
| trim code | 0 to 31, no flag | 15 | 15 | 15 | 15 | 15 | 7 |
| PSRR at DC (dB) | at least 55 | 68.9 | 63.1 | 65.4 | 65.4 | 64.4 | 64.8 |
| PSRR at 10 kHz (dB) | at least 40 | 53.6 | 54.9 | 55.3 | 53.1 | 53.2 | 55.0 |
| settling after a 10 µs ramp (µs) | at most 20 | 10.2 | 7.3 | 5.4 | 7.3 | 8.7 | 6.1 |
| settling after a 1 ms ramp (µs) | at most 20 | 0 | 0 | 0 | 0 | 0 | 0 |
| VREF at the design codes (V) | 1.00 to 1.15 | 1.046 | 1.044 | 1.042 | 1.048 | 1.047 | 1.055 |
| supply current (µA) | none | 164 | 497 | 252 | 317 | 302 | 254 |
| highest npn13G2 VCE (V) | at most 1.5 | 0.82 | 0.71 | 0.82 | 0.71 | 0.71 | 0.83 |
| least phase margin, referred to DC (deg) | at least 45 | 74.4 | 84.1 | 74.1 | 83.2 | 81.7 | 76.9 |
| ptat core loop gain | at most 0.8 | 0.70 | 0.73 | 0.73 | 0.70 | 0.70 | 0.73 |
| ptat core VDS margin (mV) | at least 100 | 114.2 | 110.2 | 154.4 | 175.2 | 215.6 | 152.3 |
| stage 1 input (V) | 0.45 to 1.1 | 0.706 | 0.508 | 0.702 | 0.512 | 0.511 | 0.713 |

Every row is met at every crossing, and every transient ran to its end. The noise at ss, 85 C and 3.0 V is the highest of any corner run. It meets the limit but lies 3.4 nV/rtHz above the design target of 50 nV/rtHz, and ff, 85 C with wcs passives lies 2.4 nV/rtHz above it. The crossing of bcs resistors with wcs HBT needs slope code 7, nine codes (about 21 mV at 27 C) below the centre, and has the highest VREF at the design codes (1.055 V). The code lies inside the DAC's range, and the architecture's trim range budgeted 16 mV for such a crossing, so the margin left for mismatch is smaller there. The supply current reaches 497 µA at ff, 85 C, 3.0 V with bcs passives, where rhigh is low and Iu is near its highest. No row judges it there, because the specification bounds the current at tt alone. No block stopped working at a crossing, so no crossing was added as a row.

## Mismatch runs

Both long runs simulate every leaf extracted, through the reduced netlists, with the present DAC widths, supply check and control pins driven at vlogic, as the sign-off run does, and with the present options (trtol = 1, chgtol = 1e-16, itl1 = 1000 and the shunt of benches/shunt.spice).

`make mismatch-trim` runs the trim bench over 200 mismatch samples at tt_27c_3v3, each sample trimmed on its own readings at 27 and 85 C. Every sample finished, in about 7 minutes on 8 cores; the sweep runs down from 85 C, because in an earlier run on the schematic leaves two samples' operating points at -40 C failed, and it gave the same box either way on the samples tried. Untrimmed, VREF at code 16 spreads with a sigma of 6.9 mV at 27 C (1.0283 to 1.0611 V). The trim procedure returned codes 8 to 23 (sigma 3.1 codes) and flagged no sample beyond the slope DAC's range. After trim the box temperature coefficient lies between 0.79 and 7.38 ppm/C (sigma 1.60 ppm/C), and VREF at 27 C lies between 1.0393 and 1.0468 V with a sigma/mean of 0.145 % (1.51 mV), against 0.2 % for a 3-sigma spread of 0.6 %. The run on the schematic leaves, before the supply check and the DAC widths changed, gave a sigma of 7.1 mV untrimmed, codes 9 to 24, 0.83 to 7.90 ppm/C and 0.144 %.

`make mismatch-startup` runs the startup bench over 30 mismatch samples at ss_m40c_3v0 after a 10 µs ramp, at -40 and 85 C (records/pangap_startup_mismatch.toml), with the trim pins and enable driven at vlogic and slope code 16. Every sample starts and settles. Settling takes 8.6 to 10.1 µs at -40 C and 8.6 to 13.8 µs at 85 C (sample 24), against 20 µs. The settled VREF lies between 1.037 and 1.058 V at -40 C and between 1.031 and 1.067 V at 85 C, untrimmed. The start-up pull-downs carry at most 1.0e-5 % of the core branch after settling in every sample, and the filter presets at most 7.6e-4 % of the VBE1 diode current. The run on the schematic leaves gave 8.6 to 10.2 µs and 7.4 to 10.8 µs.

The crossing of bcs resistors with wcs HBT and capacitors (Corner crossings) trims to code 7. With the sigma of 3.1 codes of the 200-sample run, code 0 lies 2.2 sigma below it, so about 1.3 % of the parts made at that crossing would need a code below 0 and be flagged. No row holds the trim range at a crossing, and no mismatch run was made there.

## Power-down, enable and ready

enable and ready_n, the receivers of the nine trim pins and the power-down switches were built in the three bias cells (architecture, sections Pins and Power-down and ready). The attempts and failures below were run on copies of the enable, op and noise decks of `signoff sim`, on the schematic bias cells and the extracted stages, unless stated.

A first prototype named the nodes of the ready NAND's NMOS stack nd1 to nd3. nd1 was already the node of the slope DAC's x 2^(1/2) diode in pangap_vbe1, so the NAND stack shorted it and VREF moved. The stack nodes are now nand_1 to nand_3. Power-down switches of 0.5 µm length and a Schmitt trigger of 0.5 µm devices stopped transients with "timestep too small" at the instant they switched. The switches on the bias lines are now 1 by 4 µm and the Schmitt devices 1 by 2 µm. A first ready delay of 13 by 13 µm of MIM let ready_n fall while VREF was still 0.9 % from its final value at tt, 27 C; DLC went to 18 by 18 µm, and then to 26 by 26 µm (below).

The architecture latches the timer's lift until the timer node is full. Three latches were drawn and each stopped the DC operating point of the enable-high decks, which every noise, PSRR, stability, trim and model run needs (`op` at slope code 31 with trim_curv 15, tt_27c_3v3; gmin and source stepping failed).

| attempt | latch | operating point, enable high |
|---|---|---|
| 1 | NOR latch set by enable low and cleared by a full detector on the timer node | fails at code 31, trim_curv 15; also at code 16 without a shunt at every node |
| 2 | set node pulled up by enable low and cleared by full and enable, held by its capacitance | fails at codes 0 and 31 |
| 3 | one-shot: set node pulled up by enable low, leaking through 2.7 MΩ, read by a Schmitt trigger | fails at codes 0 and 31 |
| 4 | no latch: the power-down follows the Schmitt trigger's output through a slow chain | converges at codes 0, 16 and 31 |

The fourth is built. A pulse that the receiver passes therefore lifts the timer for as long as it lasts, and the enable bench sweeps the pulse width across the receiver's delay to see what a partial lift does to VREF while ready_n is low (rows ready_vref_error and ready_delay). The latch of the architecture stays unbuilt, and the width sweep stands in for it (design review, DR44).

With enable low, ngspice finds no operating point at all, with or without a 1e-12 S shunt at every node, with node sets on the logic, or as a DC sweep of the supply from 0 V. Later, with chgtol in every deck, two more tries at tt_27c_3v3, 85 C, every trim bit low, also failed: a plain `op` (gmin and source stepping and ngspice's transient operating point all fail, and every node ends at NaN, with selft = 0 on every npn13G2 too), and a DC sweep of enable from 1.2 V down, which starts from the converged enable-high point and stops at 0.54 V, where the receiver switches (372 µA above that, 394 µA at 0.56 V). The off-current row therefore reads the supply current after 1 s of simulated time in power-down, and the bench prints its change over the last half second.

The first transients of the power-down stopped with "timestep too small" in Q1 of the PTAT core or Q1 of the fourth stage, 0.2 to 0.3 µs after enable fell, at tt, -40 and 85 C and at ss_m40c_3v0 (enable bench; tt_27c_3v3 at 27 C passed). The changes below were tried on copies of the enable deck at tt_27c_3v3, -40 C, run to 170 µs, which holds three power-downs, and then on every run of the bench.

| attempt | change | result |
|---|---|---|
| 1 | S1 switched off at its gate | st rose from 0.04 to 2.2 V as pd rose, through the gate of the 1 by 40 µm S1, and the start-up pulled vbp down during the power-down; stops at 40.28 µs |
| 2 | S1 switched off by a series PMOS at its source (S1S) | st stays at 0.04 V; stops at 40.28 µs |
| 3 | pd and pd_n inverters 0.5 by 4 µm, so the switch gates move in tens of ns | passes the first power-down, stops at 165.3 µs |
| 4 | the anodes of the core's diodes and vbe pulled to vss in power-down (SDE1, SDD1, SDE8, SDVB), not left to decay | passes two power-downs, stops at 140.3 µs in the fourth stage |
| 5 | attempts 2 to 4, with 1e-12 S at every node and 1e-10 S across every junction in the enable deck | runs to its end in 202 s; over all 24 transient runs of the bench, 9 stop, 5 of them in sequence 1 at its first power-down |
| 6 | attempt 5 with the bias-line switches 1 by 16 µm, so the cores wind down over a microsecond | the deck of attempt 5 now stops at 40.33 µs; 5 of 6 runs of sequence 1 stop |
| 7 | attempt 5 with the timer's lift and the anode clamps delayed by 0.7 µs behind the bias switches | 4 of 6 runs of sequence 1 stopped at a power-down; the other two were ended before they finished |
| 8 | attempt 5 with ngspice's first-order integration (maxord = 1) | none of eight failing runs stopped in 260 s, but they had reached only 11 to 40 µs of 100 to 210 µs, too slow for CI |
| 9 | attempt 5 with the ready delay DLC at 26 by 26 µm (below) | 5 of 24 runs stop |
| 10 | the built circuit with ngspice's KLU solver in place of Sparse | 11 of 24 runs stop, and Sparse's singular-matrix warnings appear at s4 of the PTAT core, inside the filter resistor XRF3 and inside the stage sinks |
| 11 | the built circuit with abstol = 1e-11 and vntol = 1e-5 | 7 of the 8 failing runs still stop, at other instants |
| 12 | the built circuit with 1 pF on pd and on pd_n, so that the switch gates move in about 30 ns | 3 of the 8 failing runs still stop |
| 13 | the built circuit with the trim receivers' hold devices at 1 by 8 µm, after a copy of the deck with the holds tied off had passed the first power-down | 5 of the 8 failing runs still stop |
| 14 | the built circuit with a charge tolerance chgtol = 1e-16 C in place of 1e-14 C, beside trtol = 1 | every one of the 30 runs of the bench runs to its end (220 to 440 s for sequence 1) and meets every row |

Neither the shunt and gmin alone, nor reltol = 1e-3 with a 1e-11 S shunt (stops in the ramp), nor itl4 = 100, nor trap in place of gear, nor cshunt = 1e-15 or 1e-14 F carried the failing power-downs; each change moved the stop to another run. A copy of the kit's HBT files outside the project, with selft set to 0, stopped at the same instants; whether the setting took effect was not confirmed, since one npn13G2 at 7.7 mA gave the same VBE with either file. Later, selft = 0 given on every npn13G2 instance of a copy of the failing deck (tt_27c_3v3, -40 C) removed ngspice's "temperature limiting function received NaN" notice, and the run still stopped, in the PTAT core's Q1 at 40.28 µs, so self-heating is not the cause; the notice is the card reporting a solution that had already failed.

Attempts 10 to 14 ran on copies of the run folders that `signoff sim` wrote for the eight stopping runs (attempt 10 on all 24). Attempts 11 to 13 each carried a copy of the tt, -40 C deck past its first power-down and then stopped other runs; only the charge tolerance carried them all. chgtol bounds the charge error that the step control allows at each capacitor and junction charge; at 1e-14 C it lets gear take steps that leave the cores' small junction charges inconsistent as every bias line switches at once. It tightens the simulation and changes no device, so benches/options.spice now sets it, beside trtol = 1, for every deck (Simulator options for every crossing, where it had carried the same crossings as trtol = 1 at a higher CPU cost).

Attempt 3 then stopped the DC operating point of the trim bench's readings at tt_27c_3v3 (gmin and source stepping failed), and so did pd and pd_n driven through 540 kΩ of rhigh from full-size inverters: in gmin stepping a weakly driven pd is pulled to vss, the macro runs, and it must switch off as gmin falls. The inverters are back at 1 by 0.5 µm, and the built circuit is attempts 2 and 4 with the shunt and gmin of attempt 5 in every deck. Until attempt 14, every run of sequence 1 (6) and 2 of the 6 runs of sequence 2 stopped at a power-down, while the 16 runs that finished met every row, and seven rows stayed open with reasons starting 'tool:'; the waveforms up to each stop (enable, pd, the bias lines and the core's nodes) moved smoothly. With chgtol = 1e-16 every run finishes and those rows are met (signoff sim of the enable bench at tt_27c_3v3, and copies of all 30 run folders at the three corners). The model bench's block deck then stopped at -40 C in gmin and source stepping; with 1e-12 S at every node it converged, so benches/shunt.spice sets that shunt for every deck of the circuit, with the 1e-10 S gmin of the enable deck (the decks of the Verilog-A model alone leave both out, so that a released ready_n draws nothing there). The first clean-clone CI run then found a trim mismatch sample whose operating point at 85 C failed and the 1 ms ramp at ss_m40c_3v0, -40 C stopped at 579 µs; both ran with the gmin added (VREF moved by 20 µV in the trim sample).

With the 18 by 18 µm DLC, ready_n fell 6.7 µs after the end of the supply dip at ss_m40c_3v0, 85 C, while VREF was still 1.02 % from its settled value (71 µs). DLC is now 26 by 26 µm, 1 pF, and the same run gives 0.98 %; the longest time from the end of a ramp to ready_n falling rose to 19.5 µs (ss_m40c_3v0, -40 C).

The power-down current is read from a run that powers up with enable low, so that no core switches off in it; all six of those runs finish (sequence 5). A `.options` line inside `.if` applies to every branch of a deck, so the shunt is set once for the whole enable deck and commented there.

The clean-clone run of .ci/run with the enable bench took 17 min 42 s on 8 cores, against the 30 minutes it aims at (DR45; the run of commit 19c92fb, whose tree differs from this one in this sentence only). The enable bench's 30 runs cost about an hour of CPU time, of which its stopped runs end early. Once every power-down finished (chgtol), the clean-clone run of commit b0bb77c took 28 min 19 s (exit 0, SIGNOFF PASS for both configurations), while layout work and the end of `make records` shared the 8 cores. Its spec check took 1385 s, of which the enable bench took the last 14.5 minutes: its six runs of sequence 1 took 382 to 502 s each. The slow enable edge, the last event of that sequence, then became a sequence of its own (seq 6: ramp, enable low from 40 µs, a 10 µs rising edge from 50 µs), and sequence 1 ends at 165 µs; run alone, sequence 1 at ss_m40c_3v0, -40 C took 286 s and gave the same figures (ready_n 21.0 µs after the enable cycle, VREF settled 11.0 µs after enable). The plots in doc/plots come from that clean-clone run; the window of the enable cycle is the same in both forms of sequence 1.

## Leaf layouts

pangap_ptat, pangap_iptat and pangap_vbe1 are drawn, each by its own Magic script, and the drawing procedures of the stage's script moved to layout/draw.tcl, which every script sources and which places nothing, with those the new scripts share: opening the cell with the kit's npn13G2 read as drawn, the substrate tie rows and the EXTBlock and nSD marks written after `gds write`. The GDS of every cell built from the shared procedures is the same on every layer as the one its script drew before they were shared (KLayout XOR of the two files). Each cell has a configuration of kind analog with one row on its extraction at the three corners, and each gives SIGNOFF PASS with zero DRC errors and an LVS match (signoff run of signoff/pangap_ptat.toml, pangap_iptat.toml and pangap_vbe1.toml on this version). Every row moved by less than 0.02 % from the schematic, because the rows are DC figures and the extraction adds capacitance only, besides the small shifts below.

| cell | row | schematic | extraction |
|---|---|---|---|
| pangap_ptat | core branch at 27 C, tt, ss and ff (µA) | 4.0025, 3.1841, 5.3574 | 4.0031, 3.1847, 5.3581 |
| pangap_iptat | IPTAT current, tt, ss and ff (µA) | 4.0959, 4.1897, 4.0600 | 4.0959, 4.1897, 4.0600 |
| pangap_vbe1 | VBE1 at code 16, tt 27 C, ss -40 C, ff 85 C (V) | 0.599311, 0.705493, 0.508231 | 0.599344, 0.705522, 0.508257 |

The kit's generator places the gate Metal2 of a 1 by 0.5 µm PMOS 0.15 µm from its contact stripes (M2.b), so S1S in the PTAT core is drawn without its own tap ring and gate vias: its well joins S1's ring and its gate leaves on Metal1. The long filter resistors are drawn as equal rppd or rhigh segments in series, which the kit's netgen setup merges into the schematic's single device: XRF of the PTAT core as 25 segments of 23.36 µm, and in VBE1 RF1 and RF2 as 35 by 44 µm, RF3 as 7 by 55 µm, RXR as 32 by 27.5 µm, the divider DIVA, DIVB and DIVH as 20, 10 and 2 segments, BR as 24 and RG as 28. Each extra pair of contact heads adds the card's end resistance, so each of these resistors extracts 0.3 to 1.1 % higher; only the supply divider carries a DC current that matters, and its ratio moves far less. The kit's rule MIM.g allows at most 5625 µm² in one plate, so CV1 of VBE1 (20 pF) is drawn as four plates of 57.5 by 57.5 µm, and the schematic holds the same four plates (m = 4). The kit's sg13g2_pr.gds holds the one-emitter npn13G2 only, so the Nx = 10 diode of VBE1 is made from the kit's KLayout PCell by the script and read as drawn. The generator rounds a width up to 10 nm, so the fingers of MN2 (1.455 µm) and MN1D (1.685 µm) were first drawn 5 nm wider, which moved the VBE1 current by 0.4 % and VBE1 by 0.1 mV. Every DAC width now lies on that grid (Whole circuit with every leaf extracted).

VBE1 measures 68 294 µm², about 14 % over the 0.06 mm² of the plan (66 278 µm² before the supply comparator's tail grew), mostly in the Metal3 channels between its device rows and in the rhigh strings. The IPTAT cell draws 17.7 µA at tt against the plan's 15 µA, and the diode branch of VBE1 carries 0.82 µA; both come from the schematics, not the layout. The Metal2 to Metal5 row of the rules measurement on the PTAT core counts wide lines instead of a space, because its only line wider than 10 µm, the Metal5 bottom plate of the vbps filter capacitor, has no neighbour over a 10 µm run, so no space exists to print; the IPTAT cell has no such line.

The wire loads of pangap_core stand for the bias lines between the cells and stay until the macro is drawn. No input of these cells has an antenna diode, which the macro adds (DR34).

## Whole circuit with every leaf extracted

signoff/pangap.toml gives every leaf its layout, so every bench of the whole circuit simulates the four drawn cells extracted, with the wire loads of pangap_core standing for the routing between the cells.

Magic's netlists made the whole circuit about three times slower than the schematic leaves: one run of the op bench at tt_27c_3v3 took 135 s against 40 s, with 8292 circuit equations against 3212 (`signoff sim`, ngspice's rusage). VBE1 extracts as 321 transistors and 193 resistor segments against 152 and 9 in its schematic, because every unit of a split device, every dummy and every segment of a long resistor is an instance. tools/reduce.tcl (tcl/reduce.tcl) therefore turns the Magic netlist of each cell, written by `signoff extract` of the cell's own configuration, into the netlist that the whole-circuit benches simulate (`make extracted`, build/reduced/CELL.spice), and signoff/pangap.toml names it under `extracted`. signoff matches that netlist against the schematic and checks that it holds at least half of Magic's capacitance. The reduction drops transistors whose four terminals share one net, joins resistor segments in series through a net that no other device touches, giving that net's capacitance to the two ends in proportion to the resistance, and merges transistors or resistors in parallel with the same nets, w and l into one instance of m units with the units' mean junction areas. The kit scales its threshold and mobility draws with 1/√(m·w·l), as the mean of m units would be, but draws one width and one length offset (3 nm sigma) for all m units, where separate units would average them, so that part of the spread is overstated by √m; on a DAC mirror finger of 1.5 µm it is 0.2 % against about 0.4 % from the threshold. In ngspice the m of an instance reaches the kit's transistor as its multiplier (checked with a 1 by 1 µm transistor at m = 4: its multiplier reads 4 and it carries four times the current of m = 1), and multiplies a cap_cmim as well. Each merged device takes the name of the one schematic device of its kind, nets and size within 2 %, with drain and source in the schematic's order, so the benches' device probes read the same devices as on the schematic. MIM plates stay separate, because the kit's cap_cmim takes no m. VBE1 goes from 527 devices to 173, the summing stage from 127 to 30, the PTAT core from 106 to 49 and the IPTAT cell from 32 to 17. The op bench then took 44 s and gave VREF 1.04314 V, against 1.04317 V from Magic's netlist and 1.04306 V from the schematic leaves. The configurations of the cells alone still simulate Magic's netlists. In the first version of the reducer, the capacitance of a net removed from a chain of segments was shared by following every path to the chain's ends, which took 3 minutes for VBE1; each removed net's shares are now kept once found, and the output is the same.

The supply dip of the enable bench (to 1.0 V in 1 µs) then gave 2.02 % of VREF error while ready_n was low at ss_m40c_3v0, -40 C, against 0.50 % with the schematic leaves (`signoff sim` of the enable bench). The comparator of the supply check, vdiv against vref, tripped at 2.0 V instead of 2.37 V. Its output cmp_a and mirror node cmp_b carry about 32 fF of wiring each, which its tail of iu/8 slewed too slowly. On copies of that run, leaving out all of VBE1's wiring capacitance gave 0.63 %, only that of the comparator's nets 0.58 %, and only that of the inverters and the ready NAND 0.86 %. The tail went to iu/4, and the first whole run on every extracted leaf then missed the row at ff_85c_3v6, at the start of the dip. At ff, -40 C, VREF falls by 0.5 % while vdd is still above 3.0 V, as the 2.6 V/µs edge couples into the stages, so the check must trip earlier. The trip points went from 2.55 V (supply not ok) and 2.75 V (ok) to 2.75 V and 2.90 V, which leaves 0.1 V below the lowest supply of 3.0 V, and the tail to iu/2, drawn as two fingers of 15 µm, because four fingers of 7.5 µm moved the rest of row g and broke its wiring. The figures below are the largest VREF error while ready_n is low in sequence 3 (%), from the sign-off runs and from copies of their run folders with the changed sizes.

| supply check | ss, -40 C | tt, -40 C | ff, -40 C | ff, 85 C | ss, 85 C (return) |
|---|---|---|---|---|---|
| schematic leaves, tail iu/8, trips 2.55 and 2.75 V | 0.50 | 0.67 | 0.72 | 0.59 | 0.98 |
| every leaf extracted, tail iu/8 | 2.02 | | | | 1.00 |
| tail iu/4 | 0.75 | 1.00 | 1.10 | 1.23 | 1.00 |
| tail iu/4, trips 2.70 and 2.85 V | 0.60 | 0.86 | 1.00 | 0.77 | 0.83 |
| tail iu/2, trips 2.75 and 2.90 V (built) | 0.49 | 0.75 | 0.91 | 0.71 | 0.80 |

The same first run missed the DAC's step row: 2.3153 mV against 2.3 mV in the model, at code 3 to 4. In the diode run the steps of one octave of codes went from 2.282 to 2.300 mV on the schematic to 2.275 to 2.316 mV, from the drawn widths of MN2 and MN1D (rounded up to 10 nm) and the extraction. The mean step is 2.295 mV, so the largest step has a window of 5 µV, and one 10 nm step of a finger moves a bit's weight by about 16 µV. The widths were searched on the grid with the diode deck of the model bench on the reduced netlist: MN1 2.04 µm a finger (was 2.0), MN1D 1.72 (1.685), MN2 1.50 (1.455) and MN2B 1.62 (1.57), which hold the VBE1 current within 0.7 % and give steps of 2.284 to 2.299 mV in the diode run and 2.2987 mV at most in the model. Neighbours on the grid failed, for example MN1D at 1.71 µm (2.339 mV) or MN2 and MN2B at 1.49 and 1.61 µm (2.301 mV). The DAC table in tcl/design.tcl was taken again from the diode run.

The power-down runs (sequence 5) at ff_85c_3v6, -40 C stopped with "timestep too small" at 0.907 s and 0.146 s, in Q1 of the fourth and the first stage, at the least step of 25 fs that a step limit of 20 ms sets. With a limit of 5 ms (least step 6.25 fs) that run and the other five finish in 17 to 21 s each, with the same current within 0.01 %.

The three planted circuit faults patch the schematic and the layout alike, so that the patched cell still matches its schematic and its extraction carries the fault: the PTAT core resistor taken to the substrate tie row under the array instead of to the Q8 array, the inputs of the ready NAND all on preset_n, and the pins trim_slope_1 and trim_slope_0 swapped at their receivers (in the layout, the two pin labels swapped). Each fault's build is `make netlists layout extracted`. In the first run of all three, one build failed: two fault builds ran the kit's KLayout PCell library at once to make the Nx = 10 diode of VBE1, and the library writes and removes fixed file names in the temp folder (via_stack_code_pre.py). The VBE1 script now gives the library a temp folder of its own, and six such builds at once all pass.

Figures that moved by more than 2 % from the schematic leaves (clean-clone run of 3af3a5b, against the `make signoff` run of this version):

| row | schematic leaves | every leaf extracted | cause |
|---|---|---|---|
| box after trim, tt, ss and ff (ppm/C) | 2.25, 6.65, 4.21 | 3.10, 0.84, 3.59 | the trim code moved from 16 to 15 at ss and from 15 to 14 at ff, as the chord slope moved with the VBE1 current; the box after trim changes by whole codes |
| VREF spread after trim, 30 samples | 0.132 % | 0.173 % | other mismatch draws, because a merged instance draws once for its m units; a 30-sample estimate |
| settling after a 10 µs ramp, tt -40 and 85 C, ss 85 C, ff -40 and 85 C (µs) | 6.49, 5.45, 7.70, 4.09, 3.45 | 7.63, 6.05, 8.72, 4.35, 3.07 | the wiring on the bias lines and filters; not isolated further, and the worst figure (ss, -40 C) is unchanged at 9.4 µs |
| least phase margin of the buffer loops at ss, read from 1 Hz (deg) | 95.4 | 89.4 | the wiring on the stage nodes; tt and ff moved by less than 0.1 deg |
| PSRR at 10 kHz, tt, ss and ff (dB) | 58.1, 57.9, 58.6 | 53.9, 53.6, 55.0 | VBE1's wiring: a copy of the tt run without it gives 57.4 dB, without the stages' 54.4, the PTAT core's 54.5 and the IPTAT cell's 53.9 dB |
| supply current with enable low (µA) | 0.0056 to 0.259 | 0.0021 to 0.050 | the drawn junction areas, smaller than the kit's automatic ones where fingers share a diffusion; the same netlist with the automatic areas gives 0.261 µA at ff, 85 C |
| VREF within 1 % after enable rises (µs) | 5.48 to 11.02 | 5.71 to 11.33 | the wiring on the bias lines and filters |
| VREF error while ready_n is low, supply sag (%) | 0.06 to 0.20 | 0.17 to 0.23 | VREF leaves its value at a higher supply with the wiring, before the check trips at 2.75 V |
| VREF error while ready_n is low, supply dip (%) | 0.50 to 0.98 | 0.49 to 0.91 | the supply check above |
| time to ready_n low after the pulses of sequence 2 (µs) | 3.8 to 9.7 at tt, at ss, 85 C and at ff | none at tt, at ss, 85 C and at ff, -40 C; 3.4 and 5.3 at ff, 85 C | fewer pulses of the sweep pass the receiver and lift the timer; the receiver's delay with its wiring was not measured alone |
| model against transistors; away from the fit points (mV) | 0.029; 0.067 | 0.032; 0.070 | the model is fitted to the extracted blocks; both stay far inside 1 mV |
| model noise against transistors at codes 16, 0 and 31 (%) | 0.11, 0.11, 0.26 | 0.10, 0.08, 0.27 | as above, against 10 % |
| current of the presets and start-up pull-downs after settling (% of their branch) | up to 0.0034 | up to 0.0025 | leakage of off switches, below 1e-4 of the 1 % limit |

The crossings and the long mismatch runs were run again with every leaf extracted (Corner crossings, Mismatch runs). doc/records.md was not: its records were made with the model fitted to the summing stages extracted and the other leaves as schematics, before the supply check and the DAC widths changed.

## Slope code and phase reference of the datasheet

The datasheet's table holds for the code that the trim procedure returns unless a row states otherwise, but the startup, enable and stability benches run at slope code 16, the fixture's default, and their rows stated no code. Runs at the trimmed code of ss_m40c_3v0 showed the difference (`signoff sim` with slope 15, 85 C). After the preset releases, VREF falls from 1.147 to 1.028 V at 21 µs and recovers over several microseconds, so it settles 14.7 µs after the end of the 10 µs ramp, against 8.7 µs at code 16 in `make signoff`. The enable bench's sequence 1 at the same code gives ready_n low 13.7 µs after the ramp while VREF is 1.10 % from its settled value, ready_n 0.54 % of vlogic before VREF enters its band, and VREF within 1 % 15.0 µs after the enable cycle, 0.4 µs after ready_n fell there. At ff_85c_3v6, 85 C and code 14, VREF is 0.997 % off when ready_n falls, 4.6 µs after the ramp. ready_n is the AND of enable, the timer, the bias check and the supply check behind a fixed delay on its falling edge, and it does not watch VREF, so the delay that covers code 16 is too short at code 15. Every figure of these benches now states slope code 16, and the datasheet gives the code 15 runs. No circuit change was made, because the specification sets no row on ready_n; settling stays within 20 µs in both code 15 runs.

The stability bench took the margin as 180 degrees plus the phase at unity gain less the phase at 1 Hz, its first point. The buffer loops have their dominant pole near 5 Hz, so at 1 Hz they had already lost several degrees and every margin read high. The buffer sweep now starts at 1 mHz, where the loop phase is 0, and the margin is 180 degrees plus the phase at unity gain. At tt_27c_3v3 the least margin went from 91.0 to 79.5 degrees (stage 4, unity gain at 1.02 MHz), at ss_m40c_3v0 from 89.4 to 75.2 and over the crossings from 86.4 to 74.1 degrees (ss, -40 C, 3.0 V, bcs), against the 45 degrees of the stability row (`signoff sim` of the stability bench at the three corners and the six crossings).
