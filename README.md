# pangap

pangap is a low-noise bandgap reference hard macro on IHP SG13G2 for the synthesizer and data converters of a sub-GHz radio. VREF is the voltage of one npn13G2 diode (VBE1) plus four stacked ΔVBE stages, each an npn13G2 pair at a current-density ratio of 64. Because the stages are summed rather than one ΔVBE amplified by a resistor ratio, their noise adds in power. The output is about 1.043 V with 46 nV/rtHz at 100 kHz at the typical corner. A 5-bit code trims the slope, and a 4-bit code sets the curvature mix, which is held at a design value.

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the macro for its users: parameters over the corners, pins, the trim procedure, start-up and supply behaviour, and the layout.

```
 vdd ──┬──────────────┬──────────────┬───────────────────────────────┐
  ┌────┴─────┐   ┌────┴─────┐   ┌────┴──────┐   ┌───────┐      ┌───────┐
  │ ptat     │──▶│ iptat    │──▶│ vbe1      │──▶│ dvbe  │▶ .. ▶│ dvbe  │──▶ vref
  │ ΔVBE/R,  │   │ VBE/rppd │   │ npn diode │   │ x1    │      │ x4    │    (2 pF)
  │ start-up │──▶│ loop     │   │ mix + DAC │   └───────┘      └───────┘
  └────▲─────┘   └────▲─────┘   │ receivers,│     ▲ filtered bias vbps from ptat
       │  pd, pd_n    │         │ timer,    │──▶ ready_n (open drain)
       └──────────────┴─────────│ ready     │
                                └───────────┘
             trim_curv[3:0], trim_slope[4:0], enable (1.2 V logic) ┘
```

## Results

Every figure below comes from one run of `make signoff` on this version, which gave SIGNOFF PASS for signoff/pangap.toml and for the configurations of the four drawn cells. signoff/pangap.toml simulates the whole circuit with every leaf extracted from its drawn layout (Magic, capacitance only), through the reduced netlists of `make extracted` (dummies dropped, parallel units and series segments merged, design notes, Whole circuit with every leaf extracted), and with the estimated wire loads of the bias lines between the cells. The model row compares the Verilog-A model, fitted by the model bench, with those transistors. The worst value over the corners tt_27c_3v3, ss_m40c_3v0 (with resistor, capacitor and HBT wcs) and ff_85c_3v6 (bcs) is given, with the corner where it occurs. The startup, stability and enable benches run at slope code 16; the datasheet (Start-up and supply, Power-down and wake-up) gives how start-up and ready_n differ at code 15.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| output noise at 100 kHz | at most 60 nV/rtHz | 47.1 nV/rtHz | ss_m40c_3v0 | met |
| integrated noise, 10 Hz to 100 kHz | at most 40 µVrms | 19.1 µVrms | ff_85c_3v6 | met |
| box temperature coefficient after trim | at most 30 ppm/C | 3.6 ppm/C | ff_85c_3v6 | met |
| the same, stretch | at most 10 ppm/C | 3.6 ppm/C | ff_85c_3v6 | met |
| VREF spread after trim, sigma/mean of 30 samples | at most 0.2 % | 0.173 % | tt_27c_3v3 | met |
| PSRR at DC | at least 55 dB | 64.8 dB | ff_85c_3v6 | met |
| settling after a 10 µs ramp, slope code 16 | at most 20 µs | 9.4 µs | ss_m40c_3v0, -40 C | met |
| settling after a 1 ms ramp, slope code 16 | at most 20 µs | 0 µs | every corner | met |
| supply current | at most 400 µA | 284 µA | tt_27c_3v3 | met |
| VREF with the design codes | 1.00 to 1.15 V | 1.043 to 1.046 V | every corner | met |
| sum of the four stages at 27 C | 409 to 452 mV | 444.1 mV | tt_27c_3v3 | met |
| highest npn13G2 collector-emitter voltage at 3.6 V | at most 1.5 V | 0.82 V | ss_m40c_3v0, -40 C | met |
| phase margin of each buffer loop, referred to DC, slope code 16 | at least 45 deg | 75.2 deg | ss_m40c_3v0, stage 4 | met |
| model against transistors, -40 to 85 C at the trimmed code | at most 1 mV | 0.032 mV | tt_27c_3v3 | met |
| supply current with enable low, every trim bit low or high, 1 s in power-down (project's own) | at most 1 µA | 0.050 µA | ff_85c_3v6, 85 C | met |
| enable receiver current (project's own) | at most 5 µA | 1.92 µA | ff_85c_3v6, 85 C | met |
| VREF within 1 % after enable rises, slope code 16 (project's own) | at most 20 µs | 11.3 µs | ss_m40c_3v0, -40 C | met |
| largest VREF error while ready_n is low, slope code 16 (project's own) | at most 1 % | 0.91 % | ff_85c_3v6, -40 C, supply dip | met |
| the same through the supply dip at -40 C, slope code 16 (project's own, DR26) | at most 1 % | 0.91 % | ff_85c_3v6, -40 C | met |
| ready_n during a 10 µs ramp until VREF is within 1 %, slope code 16 (project's own) | at least 70 % of vlogic | 99.95 % | every corner | met |
| time from enable, ramp or dip to ready_n low, slope code 16 (project's own) | at most 25 µs | 21.8 µs | ss_m40c_3v0, -40 C, supply ramp | met |
| current of each power-down switch with enable high (project's own) | at most 1 % of its branch | 0.0003 % | ff_85c_3v6, 85 C | met |

The project's own rows hold the supply rejection at 10 kHz at slope codes 16 and 0 to at least 40 dB (worst 53.6 dB at ss_m40c_3v0), every one of the 30 mismatch samples' box after trim to at most 30 ppm/C (worst 6.6 ppm/C) with no sample beyond the slope DAC's range, the start-up pull-downs below 1 % of the core branch after settling and the filter presets below 1 % of the VBE1 diode current, the settled VREF after every ramp and the operating point of each noise run inside the function window, and the peak gain of the PTAT core's mirror loop below 0.8 (worst 0.73). The model bench adds six rows at tt_27c_3v3: the model within 1 mV of the transistors away from its fit points (0.070 mV at slope codes 0, 10, 21 and 31 and trim_curv 11 and 13 between the fit temperatures), its noise at 100 kHz within 10 % of the transistors' at the trimmed code and at slope codes 0 and 31 (0.10, 0.08 and 0.27 %), and its slope table monotonic with every step at most 2.3 mV at 27 C (2.278 to 2.299 mV). signoff/pangap_dvbe.toml signs off the drawn summing stage alone: zero DRC errors in the kit's KLayout deck, an LVS match in netgen, its ΔVBE at 27 C (111.0 mV) and buffer offset (at most 0.021 mV) on the extraction at each corner, and the project's own measurement of two kit rules on its GDS (layout/rules.py): every part of an N+ area outside an NWell within 13.44 µm of a substrate tie (LU.b, at most 20 µm), at least 0.28 µm beside Metal1 wider than 0.3 µm (0.22 µm), 0.6 µm beside Metal2 to Metal5 wider than 0.39 µm (0.24 µm) and 0.6 µm beside the two Metal5 plates wider than 10 µm (0.6 µm). The stage has no Metal1 line wider than 10 µm and no TopMetal2, and a row holds the count of each at zero until such a line gets its own space row. signoff/pangap_ptat.toml, pangap_iptat.toml and pangap_vbe1.toml sign off the drawn PTAT core, IPTAT cell and VBE1 alone, each with zero DRC errors, an LVS match, the project's rules measurement on its GDS and one row on its extraction at each corner, fed by the other cells as schematics: the PTAT core's branch current at 27 C (3.18 to 5.36 µA against 3 to 6 µA), the IPTAT current (4.06 to 4.19 µA against 3.28 to 4.92 µA) and VBE1 at slope code 16 (within 0.01 % of the schematic's value at each corner, against 1 %). Three planted faults, each drawn in the schematic and the layout alike, are caught: a PTAT core resistor taken to ground (row function), the pins trim_slope_1 and trim_slope_0 swapped at their receivers (row model_dac_monotonic, judged on the model), and ready_n taken from the preset timer alone (row ready_dip).

Every row of the specification and every row of the project's own is met, and signoff/pending, which CI prints, is empty. Until the simulator options gained a charge tolerance of 1e-16 C, 8 of the enable bench's 24 transient runs stopped with "timestep too small" as the cores switched off (design notes, Power-down, enable and ready). Two parts of the plan are not built, each after the attempts recorded in the design notes: the latch of the timer's lift, because each of three latches stopped the DC operating point of the benches (the enable bench's width sweep stands in for it, DR44), and the off-current read from a DC operating point in power-down, which ngspice does not find, so the row reads the current after 1 s in power-down instead (DR43). The kit's KLayout deck passed four test layouts of tests/rules.test that break LU.b or the space beside wide lines as the specification words them, so for those two rules the project's measurement is the stricter check (design notes, Kit rules measured by the project).

The crossings of the corners and the long mismatch runs are recorded in doc/design_notes.md (Corner crossings, Mismatch runs) with the make targets that made them, on this circuit with every leaf extracted. The long records made with the model are in doc/records.md (`make records`).

## Model

models/pangap.va is a Verilog-A model of the whole macro for OpenVAF, with the pins of the subcircuit pangap. It gives VREF as VBE1 + Σ stage_k + V_os, where VBE1 = NF(T)·VT·ln(I1/IS(T)) follows the diode law of the npn13G2 card with NF(T) = NF0·(1 + TNF·(T - TNOM)), I1 = D(trim_slope)·[(1 - x)·I_PTAT(T) + x·I_IPTAT(T)] with x = trim_curv/32, and each stage is a quadratic in temperature. VREF is driven through the output resistance of the last stage (about 6.8 kΩ), and the output carries white and 1/f noise. The trim pins and enable are read against a logic threshold of 0.6 V (parameter vth), between the 0.12 V and 1.08 V levels of the 1.2 V logic, whatever vdd is. VREF and ready_n follow enable with no delay: with enable low VREF is driven to vss, ready_n is released and the model draws no supply current, and with enable high ready_n is a resistance to vss (parameter ron, fitted from the transistors' ready_n against its 100 kΩ pull-up) while the supply is up. OpenVAF has no working timer or transition filter, so the model has no wake-up time; the transistors' wake-up is in the datasheet. The VBE1 part of the noise is a current that scales with I1 into the diode's conductance and the capacitance on vbe, so its pole moves with the slope code as in the circuit. The model has no start-up and no supply dependence, and its stack noise has no pole other than that of its output resistance with the load, so start-up, PSRR and noise above 100 kHz are the transistors' figures in the datasheet, not the model's.

Its parameters are not typed in anywhere. The model bench (benches/model.tcl) fits them at the corner of its run from block runs of the bias cells, VBE1 and the four extracted stages, compiles the model with openvaf, and compares it with the transistors. A sign-off run leaves the fitted parameters in build/signoff/pangap/spec/model/tt_27c_3v3/model.params, one `name value` a line. For a system simulation, compile the model and put those values on the model line:

```
openvaf models/pangap.va -o pangap.osdi
```
```
.control
pre_osdi pangap.osdi
.endc
nref vdd vss vref ts4 ts3 ts2 ts1 ts0 tc3 tc2 tc1 tc0 enable ready_n pangap_tt
.model pangap_tt pangap nf0=1.0234 tnf=1.675e-4 ...   $ every line of model.params
```

`make records` uses the model for the records too long for CI and writes them to doc/records.md: VREF against temperature for every slope code at the design trim_curv and its neighbours, the trim step at three temperatures, the noise spectrum from 0.1 Hz to 10 MHz, and the model against the transistors at the ss and ff corners.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | also the substrate |
| vref | output | about 1.043 V into a 2 pF, high-impedance load |
| trim_slope[4:0] | input, static, 1.2 V logic | slope trim; code 16 is the design centre, one step moves VREF by 2.28 to 2.30 mV at 27 C |
| trim_curv[3:0] | input, static, 1.2 V logic | IPTAT share of the VBE1 current, x = code/32; the design value is 12 |
| enable | input, 1.2 V logic | high runs the macro, low powers it down |
| ready_n | output, open drain | pulled low by the ready logic once the macro has started, without watching VREF (datasheet, Power-down and wake-up); pulled up outside the macro to the logic supply |

Every control input is received at the kit's 1.2 V logic levels on the 3.3 V supply, high at 1.08 V or more and low at 0.12 V or less: enable by an hv NMOS against a rhigh pull-up and a Schmitt trigger, each trim pin by an hv NMOS against a PMOS load from the core's mirror line, which draws at most 2 µA for each high bit with enable high and nothing with enable low. The inputs have no pull-downs, so they must be driven, and the trim code is loaded before enable rises. In the netlists the buses are written as single nets, trim_slope_4 to trim_slope_0 and trim_curv_3 to trim_curv_0.

## Trim

The tester reads VREF at 27 C and at 85 C with trim_slope at 16 and trim_curv at its design value. `pangap::trim_code` (tcl/trim.tcl) turns the two readings into the slope code whose chord slope is nearest the design's target, using the DAC table and NF(T) of the npn13G2. A part that needs a code beyond 0 or 31 gets the end code and a flag. Missing, garbled or non-physical readings are an error.

```
package require pangap::trim
source tcl/design.tcl
pangap::trim_code 1.0430 1.0433 12 $pangap::design   ;# code 16, flag ok
```

## Running

The project needs the `signoff` command of this machine, ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout and the IHP SG13G2 kit under $PDK_ROOT. `make plots` also installs matplotlib into build/venv. The two commands below install the Debian packages they use, build the netlists from the schematics and the layouts of the drawn cells, and run.

```
make signoff    # signoff run on every configuration in signoff/, every bench at every corner
make test       # tests of the product Tcl
```

`make signoff` runs signoff/pangap.toml (the whole circuit, kind models) and one configuration of kind analog for each drawn cell (signoff/pangap_dvbe.toml, pangap_ptat.toml, pangap_iptat.toml and pangap_vbe1.toml), and leaves each log in build/signoff-NAME.log. The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

While designing, `make sim BENCH=noise CORNER=tt_27c_3v3` runs one bench at one corner. `make sim BENCH=stage` runs the first summing stage on the real bias cells and VBE1, loaded by a second stage, and prints its ΔVBE, its excess over NF(T)·VT·ln 64 and the buffer's offset (design notes, Summing stage: excess over the ideal ΔVBE). `make crossings` runs the benches once at the crossings of the sign-off corners, which CI does not run (records/pangap_crossings.toml), with every leaf extracted: slow and cold at 3.6 V, fast and hot at 3.0 V, ss transistors with bcs passives and HBT, ff transistors with wcs passives and HBT, ss at 85 C and 3.0 V, where the noise has the least margin, and tt at -40 C and 3.0 V with bcs resistors against wcs capacitors and HBT. It leaves the log in build/crossings.log and the table of rows in build/crossings.md. `make mismatch-trim` runs the trim bench over 200 mismatch samples at tt, and `make mismatch-startup` the startup bench over 30 samples at ss_m40c_3v0 after a 10 µs ramp at both temperature ends, both with every leaf extracted. `make records` writes doc/records.md with the model (section Model above), and `make plots` redraws the datasheet curves from the last `make signoff` (section Curves). `make characterise` sweeps trim_curv at tt and prints the zero-TC slope code for each value. `make resistors` measures the rhigh and rppd temperature coefficients and the rhigh noise alone.

`make layout` draws the summing stage, the PTAT core, the IPTAT cell and VBE1, each by its own Magic script (layout/CELL.tcl), which sources the shared drawing procedures of layout/draw.tcl and writes build/layout/CELL.gds. `make extracted` takes Magic's netlist of each cell from `signoff extract` of the cell's own configuration (build/extracted/CELL.spice) and reduces it with tools/reduce.tcl to the netlist that the whole-circuit benches simulate (build/reduced/CELL.spice): dummies whose terminals share one net are dropped, resistor segments in series and units in parallel are merged, and each merged device takes its schematic name. The build needs PYTHON_EXE (KLayout's Python), fails on any error in a script's log and on a GDS without the EXTBlock and nSD marks that the script adds after `gds write`, and then removes the GDS. `make rules` prints the project's own measurement of LU.b and of the space beside wide lines (layout/rules.py) on the stage's GDS, and each drawn cell's configuration runs the same measurement on its own GDS. `signoff run signoff/CELL.toml --only drc,lvs` checks a cell against the kit's DRC deck and its schematic, and `make plot-layout` redraws doc/plots/CELL_layout.png from each GDS.

## Curves

The benches leave their curves in their run folders under build/signoff/pangap/spec/BENCH/CORNER, and `make plots` turns them into the datasheet figures in doc/plots/. It redraws the layout plot first, installs matplotlib 3.11.2 into build/venv when that is missing, and runs tools/plots.py on the output of the last `make signoff`.

| figure | bench and file | shows |
|---|---|---|
| vref_temp.png | trim, vref_temp.txt | VREF from -40 to 85 C at the trimmed slope code, at every corner |
| noise_density.png | noise, noise_density_16.txt and noise_density_0.txt | output noise density from 10 Hz to 100 kHz at slope codes 16 and 0 |
| psrr.png | psrr, psrr_curve_16.txt and psrr_curve_0.txt | supply rejection from 1 Hz to 10 MHz at slope codes 16 and 0 |
| startup.png | startup, startup_wave.txt | vdd and VREF on the 10 µs ramp at both temperature ends of every corner, slope code 16 |
| trim_step.png | model, dac_table.txt at tt_27c_3v3 | VREF step between neighbouring slope codes at 27 C, for the VBE1 block run and the Verilog-A model |
| enable_timing.png | enable, enable_wave.txt of sequences 1 and 3 | vdd, enable, VREF and ready_n around the 20 µs enable cycle and the supply dip, at each corner and temperature and slope code 16; a run that stopped would be left out and named in the title |
| CELL_layout.png | the GDS of `make layout` | each drawn cell: pangap_dvbe, pangap_ptat, pangap_iptat and pangap_vbe1 |

Each title names the netlists behind the curves and the run that made them. The script reads every file it needs before it writes any figure, and stops with the name of each file that is missing or malformed. The output of `signoff sim` is plotted by naming its folder, its corners and the figures it holds, for example `make plots PLOT_RUN=build/sim/tt PLOT_ARGS="--corners tt_27c_3v3 noise_density"`.

## Layout of the tree

| folder | holds |
|---|---|
| cells/ | the xschem schematics and symbols of the leaf cells |
| layout/ | the Magic script of each drawn cell, the drawing procedures they share, the check of the marks, the project's measurement of two kit rules, and the plot script |
| netlist/ | pangap_core and pangap, hand-written SPICE above the leaves |
| benches/ | the ngspice decks and Tcl command benches of the sign-off configurations, and the simulator options that every deck includes |
| tcl/ | the trim procedure, the design constants, the noise-share measurement, the model fit, the bench helpers and the netlist reduction |
| models/ | the Verilog-A model of the macro |
| tools/ | the characterisation and resistor runs, the netlist reduction, the datasheet plots and the long records |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| records/ | the configurations of the corner crossings and the long mismatch runs, run outside CI |
| tests/ | tests of the product Tcl, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, long records and the plots |
