Design review
=============

The plan of Pinqo was reviewed before any circuit existed, by working concrete cases through it at the
worst corner. Each case below failed the plan as first written. The plan now carries the fix, and the last
column names the test or run that covers it. Results of those runs are in the review table of the project
(docs/review.md).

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
     - timing table in docs/ci-time.md
