Design review
=============

The plan was reviewed before design work by reading the requirements and the architecture, working concrete cases by hand on the kit's model cards. A second reading of the plan and the specification added DR11 and DR12. A reading of the whole circuit at transistor level (netlists, benches and the start-up waveforms of its sign-off run) added DR13 to DR17, and a reading of the changed plan added DR18 to DR21. Each finding below has a failing case, a fix and the run that covers it. "Exists" says whether that run is in the sign-off configuration today.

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
     - Model fault in a cell that stays schematic (two slope bits swapped in pangap_vbe1). Agreement rows at other codes and temperatures, and on noise.
     - model bench rows model_between (slope codes 0, 10, 21, 31 and trim_curv 11, 13 between the fit temperatures), model_noise, model_dac_step and model_dac_monotonic; the fault tests/faults/vbe1_slope_bits_swapped.patch, caught by model_dac_monotonic
     - yes
   * - DR21
     - CI ran only signoff/pangap.toml, so the drawn cell's own configuration would never gate a landing.
     - medium
     - make signoff, which .ci/run calls, runs signoff run on every configuration in signoff/.
     - .ci/run
     - yes
