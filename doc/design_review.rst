Design review
=============

The plan of Pinqo was reviewed before any circuit existed, by working concrete cases through it at the
worst corner. Each case below failed the plan as first written. The plan now carries the fix, and the last
column names the test or run that covers it. Results of those runs are in the review table of the project
(doc/review.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Standard-Vt cross-coupled pairs need about 1.55 V of thresholds at ss_cold, so at 1.71 V the VCO
       tail drops into triode and the loop gain falls below 3.
     - High
     - Low-Vt pairs, with the stack budget at ss_cold written beside the devices.
     - startup and chain at ss_cold; vco bench prints tail V_DS and tank common mode
   * - R2
     - A varactor with its gate on the tank (or on VTUNE) has its C-V step outside 0.2-1.6 V, so bands
       shrink to a few percent and gaps open.
     - High
     - Varactor gate coupled to the tank through a MIM capacitor and held at VSS through res_high_po,
       sources and drains on VTUNE, n-well on VDD.
     - tuning prints the VTUNE of steepest slope and the worst varactor gate-source voltage
   * - R3
     - MIM capacitance moves by +13 % at cap high while gate-oxide capacitance stays, so the band step
       grows against a fixed varactor range and a thin overlap closes at ss.
     - High
     - Bands at least 9 % wide with at least 3 % overlap at tt, varactor range at least 1.15 times the
       band step plus the overlap.
     - tuning at ss_cold and ss_hot; crossings with passives against transistors
   * - R4
     - A start-up bench that takes t90 against the noise floor passes a VCO that never starts.
     - High
     - Run of at least 100 ns; t90 only from a settled amplitude of at least 0.8 V peak differential in
       the frequency window, else the run length.
     - planted fault: VCO tail mirror gate tied to VSS must fail vco_starts
   * - R5
     - A divider stuck in one state leaves a static level at the buffers that a max-minus-min swing reads
       as a good swing.
     - High
     - Swing is half the peak-to-peak over the last 20 LO periods, and 0 unless the divider divides.
     - planted fault: control-pair clock gates swapped must fail buffer_swing
   * - R6
     - A bisection that reads a failed measurement's stale value walks to its floor; an average-ratio
       test accepts a free-running divider near half the input.
     - High
     - Sentinel before every measurement, counted crossings, lock judged by a fixed crossing phase, bracket
       checked first.
     - the sensitivity bench's bracket check; a run at 0 mV prints not dividing
   * - R7
     - A fixed band and tuning voltage put the LO at 1.92-2.08 GHz at the process corners, so the phase
       error is not taken at 2.0 GHz.
     - Medium
     - Counted tuning search to 2.000 GHz within 0.5 % at each corner and sample, else the run fails.
     - chain prints f_lo_ghz beside phase_err_deg
   * - R8
     - A model bench made of many serial chain-level runs breaks the five-minute bench budget.
     - Medium
     - The model bench loads the VCO with the divider core only, all points in one session, sized from
       the timing table.
     - timing table in doc/ci-time.md; as built, the bench simulates the whole chain (the buffers give the
       model's swing) at 36 points in two decks side by side, 2 to 4 min a corner

A second reading of the plan and the specification, again before any simulation, found four more cases.
Each held for the plan as written; the fix and the test or run that covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - Six rows are specified on the extracted divider core (lo_low, lo_high, band_overlap, sensitivity,
       iq_nominal, divider_current), but the benches instantiate the schematic and kind models does not
       ask for extraction. Layout capacitance at the latch outputs can raise the needed input swing past
       the limit while the configuration still prints the schematic's passing figure.
     - High
     - Once the core is drawn, the benches of these six rows include the pinqo_div netlist extracted in
       the same CI run and fail without it; until then the rows are listed as judged on the schematic.
     - signoff/pending, key extracted_divider; the rule in signoff/pinqo.toml
   * - C2
     - Drive and sensitivity benches fed by ideal reference currents judge buffer swing and core current
       without the bias block, so a mirror that loses its cascode's saturation at a corner goes unseen.
     - High
     - Both benches include pinqo_bias fed with 100 uA at IBIAS, every reference loaded by its block's
       diode, and the drive bench prints the divider's reference.
     - drive and sensitivity at every corner; project row bias_reference (50 uA within 5 %)
   * - C3
     - Start-up shown only in a high band passes a VCO whose loop gain falls below one in band 3, where
       the tank's parallel resistance is lowest; a kicked oscillation in the chain bench can hide it, and
       a 3.4 GHz window can reject band 3 at a slow corner.
     - High
     - The start-up bench runs in band 3 at VTUNE = 1.6 V at every corner, prints the small-signal loop
       gain, and accepts 3.0-4.8 GHz as the settled frequency.
     - startup at every corner (vco_startup, vco_starts); loop_gain printed beside t90_ns
   * - C4
     - A model bench that evaluates its own copy of the fitted equation passes a SystemVerilog model that
       swaps the band bits or codes the varactor curve differently.
     - High
     - The model bench runs pinqo_lo.sv in Icarus with the fitted parameters, driving VTUNE, B1 and B0,
       and compares its LO frequency with ngspice at the check points in every band.
     - model bench (benches/model.tcl, row model_tuning at every corner); tests/test_model.tcl runs the
       model in Icarus with known parameters; planted fault band_bits_swap
