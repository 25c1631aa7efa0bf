Design review
=============

The plan was reviewed before design work by reading the requirements and the architecture, working concrete cases by hand on the kit's model cards. A second reading of the plan and the specification added DR11 and DR12. A reading of the whole circuit at transistor level (netlists, benches and the start-up waveforms of its sign-off run) added DR13 to DR17, and a reading of the changed plan added DR18 to DR21. A reading of the drawn stage, the model and the datasheet, with supply dips simulated at ss_m40c_3v0, added DR22 to DR27. A reading of the Pins and Power-down and ready sections of the architecture added DR28 to DR32, DR40 and DR42 to DR45, which came with the enable and ready_n pins; the other findings of those readings (DR33 to DR39, DR41) belong to the macro's drawn outline and the fractional-output variant, which are not built yet, and are not in this table. Each finding below has a failing case, a fix and the run that covers it. "Exists" says whether that run is in the sign-off configuration today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - DR1
     - The centring of code 16 left out the npn13G2 TNF. At tt the zero-TC point then lies beyond the slope DAC's reach and the box is about 150 ppm/C.
     - high
     - NF(T) in the hand estimate, in pangap::trim_code and in the model. Code 16 is centred on the zero-TC point by the size of the VBE1 mirror output (MN2).
     - trim bench at every corner and over 30 samples, printing each code; known-answer cases of pangap::trim_code built with NF(T)
     - yes
   * - DR2
     - trim_curv moves the zero-TC point by about 1.8 mV a step, not only the curvature.
     - medium
     - The design trim_curv is chosen first from characterisation, then code 16 is centred at that value, and the slope range keeps one trim_curv step either way.
     - make characterise at tt, recorded in the design notes
     - yes
   * - DR3
     - At ss_m40c_3v0 a gate-source drop is about 0.95 V, so the core branch needs 2.95 V of the 3.0 V supply.
     - medium
     - 0.95 V a drop and 0.15 V a VDSsat in the budget, and wide-swing cascodes in the PTAT core.
     - op bench prints ptat_vds_margin_mv at every corner and crossing
     - yes
   * - DR4
     - The settling figure goes negative on a slow ramp, and a start-up device left on still passes.
     - medium
     - settle_us is clipped at zero after the ramp end. The start-up pull-downs' current after settling is held below 1 % of the core branch.
     - startup bench at both temperature ends and both ramps, row startup_release
     - yes
   * - DR5
     - The PTAT core's mirror loop never reaches 0 dB, so it has no phase margin to measure.
     - medium
     - Phase margin is printed for each loop that crosses 0 dB. The core loop prints its peak gain, held below 0.8.
     - stability bench, row ptat_loop
     - yes
   * - DR6
     - The spread budget had no sampling margin and left out the 8:1 split, which the chord trim multiplies by 1.5.
     - high
     - Budget 1.6 mV, split sinks near 700 um2, PMOS units near 200 um2.
     - vref_spread and tc_box_samples over 30 samples; make mismatch-trim over 200 samples, recorded in the design notes
     - yes
   * - DR7
     - The white-noise shares could not be reached: a tail of one Iu gives 67 nV/rtHz.
     - high
     - Tail of 4 Iu, RC-filtered VBE1 mirror gates.
     - noise bench at every corner, printing each block's share
     - yes
   * - DR8
     - A model with constant NF misses the transistors by up to 4.6 mV over temperature.
     - high
     - NF(T) in the model, fitted with its TNF from the diode runs at three temperatures, and each stage fitted as a quadratic in temperature.
     - model bench: model_agreement at tt, and the project's row model_between at other codes and temperatures
     - yes
   * - DR9
     - npn13G2 self-heating had been put below 0.05 K. Q1 heats by 0.3 K at tt and 0.5 K at ff_85c_3v6.
     - medium
     - Self-heating stays on in every simulation.
     - every bench runs with the kit's default self-heating
     - yes
   * - DR10
     - Settling was budgeted without the Miller capacitors slewing, about 15 us at ss_m40c_3v0.
     - medium
     - Budget 13 us, Miller capacitors chosen for phase margin and slewing together.
     - settle row at every corner and both temperature ends
     - yes
   * - DR11
     - The startup bench timed VREF to its own final value, so a core that never started rested at a constant level and passed both settling rows. The function row runs only at each corner's own temperature and ramp.
     - high
     - The settled VREF after every ramp and at both temperature ends, and VREF at each noise operating point, must lie in the function row's window of 1.00 to 1.15 V.
     - rows startup_vref and noise_operating_point
     - yes
   * - DR12
     - The noise bench named no trim code. At code 0 the VBE1 current is a quarter of code 16, its shot noise doubles and the output can pass 60 nV/rtHz.
     - medium
     - The noise bench runs at code 16 and at code 0 and reports the worse figure. A 20 pF capacitor on the VBE1 node filters the diode's noise at low codes, where its resistance is highest.
     - noise bench, figures vn_100k_code16_nv and vn_100k_code0_nv
     - yes
   * - DR13
     - The VBE1 gate filter capacitors went to vss. At power-up they held the PMOS mirror gates low, I1 overshot, VREF reached 1.184 V (13 % high) at ss_m40c_3v0, -40 C and relaxed with the filters, so settle was 28.4 us (24.4 us at tt).
     - high
     - Filter capacitors referred to vdd. Filtered gates and vbps preset from their unfiltered lines by a timer on the mix current, which releases after the bias lines have settled. A vbe boost and p2d helpers during the preset.
     - row settle at every corner and both temperature ends
     - yes
   * - DR14
     - Supply rejection above DC was never held: 23.7 dB at 10 kHz at tt, from the same capacitors to vss.
     - high
     - As DR13 and DR18.
     - project row psrr_10k, at least 40 dB, the worse of slope codes 16 and 0, at every corner
     - yes
   * - DR15
     - The schematics of pangap_vbe1 and pangap_dvbe were typed out by Python writers.
     - medium
     - Writers deleted. The schematics are the sources and are edited as schematics.
     - reading the tree
     - yes
   * - DR16
     - pangap::trim_code read the reading "0x1" as 1.0 V, because Tcl reads hexadecimal as a number, and trimmed the part.
     - medium
     - A reading must be a decimal number. Hexadecimal, binary and octal forms are refused with a message.
     - tests/cases/hex.readings and the garbled-reading cases of tests/trim.test
     - yes
   * - DR17
     - Each stage adds 1.2 to 1.6 % more than NF(T) VT ln 64 (111.0 against 109.5 mV at 27 C), more at 85 C.
     - low
     - No fix. The stage bench shows the 8:1 split exact to 0.01 % and the excess to come from Q1 itself (emitter resistance, base-charge modulation, high injection, less its self-heating). The trim and the model take it up.
     - stage bench; rows stage_dvbe and stage_offset on the drawn stage; design notes
     - yes
   * - DR18
     - The 6 pF from vbe to vdd alone limited PSRR at 10 kHz to 39 dB at tt and 27 dB at slope code 0.
     - high
     - All of vbe's capacitance (26 pF) to vss. vbe is preset by a boost current during start-up instead.
     - row psrr_10k at slope codes 16 and 0
     - yes
   * - DR19
     - A preset released with the core's start-up brings the overshoot back, because S3 still pulls vbp low when S2 releases.
     - high
     - The presets are held by their own timer until the bias lines have settled, and are fed from a replica line vbr rather than from vbp.
     - row settle; row preset_release holds every new switch's current after settling below 1 % of the VBE1 diode current
     - yes
   * - DR20
     - The model fault and the model's agreement could pass with a wrong model: a patch to the drawn stage moves nothing, and at the design codes the model only interpolates its fit points.
     - high
     - Model fault in pangap_vbe1, drawn in its schematic and its layout alike, so that its extraction carries it (the pins trim_slope_1 and trim_slope_0 swapped at their receivers). Agreement rows at other codes and temperatures, and on noise.
     - model bench rows model_between (slope codes 0, 10, 21, 31 and trim_curv 11, 13 between the fit temperatures), model_noise, model_dac_step and model_dac_monotonic; the fault tests/faults/vbe1_slope_bits_swapped.patch, caught by model_dac_monotonic
     - yes
   * - DR21
     - CI ran only signoff/pangap.toml, so the drawn cell's own configuration would never gate a landing.
     - medium
     - make signoff, which .ci/run calls, runs signoff run on every configuration in signoff/.
     - .ci/run
     - yes
   * - DR22
     - The layout build succeeded when the Magic script stopped early. With PYTHON_EXE unset the script stopped right after gds write, so the GDS had no EXTBlock or nSD marks, the extraction lost RB and R1, and every bench of the whole circuit ran a broken stage (VREF 2.4 to 3.0 V, noise and psrr stopped, one startup run took 22 minutes) while make layout exited 0.
     - high
     - make layout fails on any error in Magic's log and on a GDS without the marks written after gds write (layout/marks.py), and removes the GDS. .ci/run checks that PYTHON_EXE is set and has the klayout module, as it checks PDK_ROOT.
     - tests/layout.test: the build in a copy of the tree with PYTHON_EXE unset and with a Tcl error after gds write, each expected to fail; a GDS with its EXTBlock mark removed
     - yes
   * - DR23
     - The datasheet's minimum and maximum covered the three sign-off corners while its header states the whole supply and temperature range. The recorded crossings gave higher noise (53.6 nV/rtHz at ss, 85 C, 3.0 V), lower PSRR and phase margin, and about 470 uA at ff, 85 C, 3.0 V with bcs passives, and no maximum supply current was given.
     - medium
     - Minimum and maximum over the sign-off corners and the recorded crossings, each with its source, and a maximum supply current.
     - reading the datasheet against the recorded crossings in the design notes
     - yes
   * - DR24
     - model_noise compared the model at its own fit point (slope code 16, 27 C), so a model that scaled the VBE1 noise wrongly with the code passed. It did: the model scaled the VBE1 noise as 1/I1 with no pole, and read 15.6 % high at code 0.
     - medium
     - The VBE1 noise in the model is a current that scales with I1 into the diode's conductance and the capacitance on vbe, so its pole moves with the code. The capacitance is measured by the model bench.
     - model bench rows model_noise_code0 and model_noise_code31, each within 10 % at 100 kHz
     - yes
   * - DR25
     - The recorded crossings and the 200-sample mismatch runs predated the last change of the DAC widths and ran on the schematic stages.
     - low
     - Both run again on the extracted stages with the present circuit and recorded.
     - make crossings, make mismatch-trim and make mismatch-startup, recorded in the design notes
     - yes
   * - DR26
     - The preset timer does not re-arm on a supply dip. A dip to 1.0 V for 30 us at ss_m40c_3v0, -40 C leaves the timer node at most 1.15 V and preset_n high, so a ready flag taken from the timer alone would stay high while VREF is wrong.
     - medium
     - ready_n's pull-down is the AND of enable, the timer's release, a live check of the bias current and a supply check with hysteresis.
     - enable bench, sequence 3 (dip to 1.0 V for 20 us), rows ready_dip and ready_vref_error at every corner, -40 and 85 C; the planted fault tests/faults/ready_from_timer.patch takes ready_n from the timer alone and fails ready_dip
     - yes
   * - DR27
     - Two transients stopped at crossings that the specification allows: the op and startup decks at ff, 85 C, 3.0 V with bcs passives at 11.9 us in the PTAT core's Q1, and the 1 ms ramp at tt, -40 C, 3.0 V with bcs resistors and wcs capacitors and HBT at 471 us in Q8a, each with "timestep too small" while every node moved smoothly.
     - medium
     - Every deck includes benches/options.spice, which sets trtol = 1 and itl1 = 1000 beside method = gear and reltol = 1e-4. Both crossings are in the crossing run, the 1 ms ramp with its own row.
     - make crossings, recorded in the design notes
     - yes
   * - DR28
     - A bias-current check cannot see the stages run out of headroom: on a dip at ff_85c_3v6, 85 C, VREF leaves its 1 % band at vdd = 2.24 V with the core current still at 84 %.
     - high
     - A supply check with hysteresis in the ready AND: a 2 Mohm divider of vdd against VREF, whose ratios put the thresholds at 2.76 V rising and 2.56 V falling with VREF at 1.043 V (by hand, not simulated alone).
     - enable bench, sequences 3 and 4 (dip, and sag from 3.6 to 1.5 V over 300 us), row ready_vref_error
     - yes
   * - DR29
     - enable and ready at 0 or vdd cannot meet the kit's 1.2 V logic.
     - high
     - enable received at 1.2 V levels on the 3.3 V supply (hv NMOS against 2.4 Mohm rhigh, Schmitt trigger); ready_n an open-drain hv NMOS pulled up by the digital side.
     - enable bench driven from vlogic (1.08, 1.2, 1.32 V at ss, tt, ff) through 1 kohm with 1 ns edges, ready_n pulled up through 100 kohm with 50 fF; every row of the bench
     - yes
   * - DR30
     - A short enable-low pulse moves the filters without re-arming the timer.
     - medium
     - enable acts only through the power-down chain, which drives every switch and lifts the timer; the latch of the lift that the architecture asks for is not built, because each of three latches stopped the DC operating point of the enable-high decks (design notes, Power-down, enable and ready).
     - enable bench, sequence 1: enable-low pulses of 10 ns, 100 ns and 1 us, row ready_vref_error
     - yes
   * - DR31
     - ready falls after VREF when enable falls.
     - medium
     - enable enters the ready NAND directly from the Schmitt trigger, and the power-down chain is slowed by a weak pull-up into 0.15 pF, so ready_n rises before the switches act; the delay of the ready path is on its falling edge only.
     - enable bench, sequence 1 (enable cycle), row ready_vref_error
     - yes
   * - DR32
     - The core's start-up pull-up S1 keeps drawing current in power-down.
     - medium
     - S1 cut by a series PMOS at its source (S1S) and st held low by an NMOS, both on pd. A switch at S1's gate kicked st up through its long gate as pd rose.
     - enable bench, sequence 5, row enable_off_current
     - yes
   * - DR40
     - The trim pins cannot be set by the kit's 1.2 V logic.
     - high
     - Each trim pin received by an hv NMOS against a PMOS load of Iu/5 from vbp, then an inverter for the true bit.
     - every bench drives the trim pins from vlogic through 1 kohm (benches/fixture.spice); enable bench, sequence 5 at every bit low and every bit high, row enable_off_current
     - yes
   * - DR42
     - A ready pin released when valid reads as ready while the macro has too little supply to pull it down, and draws current through every sleep.
     - high
     - ready_n is pulled low only once enable, the timer, the bias check and the supply check pass; the gate of its NMOS is held to vss by 2 Mohm.
     - enable bench, every transient sequence from vdd = 0 V, row ready_on_ramp; row enable_off_current
     - yes
   * - DR43
     - The trim receiver outputs float in power-down, and a transient read microseconds after enable falls cannot see it.
     - high
     - Each receiver output held at vss by an NMOS on pd.
     - enable bench, sequence 5: the macro powered up with enable low and held so for 1 s, at every trim bit low and every bit high, row enable_off_current (ngspice finds no DC operating point with enable low)
     - yes
   * - DR44
     - An enable pulse near the receiver's delay re-arms the timer only in part.
     - medium
     - A Schmitt trigger after the receiver. The latched lift is not built (DR30).
     - enable bench, sequence 2: low pulses of 30, 60, 90, 120, 150, 190 and 250 ns, rows ready_vref_error and ready_delay
     - yes
   * - DR45
     - The enable bench alone could take CI past its 30 minutes.
     - medium
     - Sequences split over the bench parameter seq into six parallel runs for each corner and temperature (the slow enable edge apart from the enable cycle, whose run was the longest once every power-down finished), the sag with a 500 ns step limit, the power-down current from a 1 s run with a 20 ms step limit.
     - the clean-clone time of .ci/run, given in the design notes
     - yes
   * - DR46
     - Start-up, wake-up and ready_n figures of slope code 16 stood under the datasheet's trimmed code; margins read from 1 Hz, above the dominant pole.
     - medium
     - Figures state code 16; margins referred to DC.
     - stability bench from 1 mHz
     - yes
