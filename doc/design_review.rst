Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan, and then fixed. A second review of the fixed plan added the
cases DR-18 to DR-21, and the review of the first cut with its layout added DR-22
to DR-27. DR-28 and DR-29 are serious cases met later, the second one found by the
model's block runs. DR-30 to DR-35 come from a review of the built converter, DR-36 and DR-37 from open rows, and DR-38 from the start-up bench on the whole converter. Each row
gives the failing case, the fix that the design carries and the test or run that covers it. Where that test belongs to later work, the row says
so and the pending list in ``signoff/pending`` holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Reset with Cint shorted and the gates tied to the outputs stores no offset, so the
       OTA offset sits between sump and sumn and moves the fine current by 4% per mV.
     - serious
     - The summing nodes are held at vcm while the OTA closes on itself through its
       auto-zero capacitors; the gate-side T-switches open first.
     - ``ratio`` prints ``az_residual_uv`` (the part of sump - sumn in the fine ramps
       that keeps its sign) beside ``err_pct``, over 40 mismatch samples; ``convert``
       ``code_0``.
   * - DR-2
     - The detector delay and the count quantisation fold the transfer back at zero by
       1 + 2 td_f/T LSB.
     - serious
     - The state machine shifts negative codes down by k (parameter ``NEG_SHIFT``, 1 while
       td_f stays under 60 ns).
     - ``detector`` and its row ``detector_fine_delay``; conversions 0.3 LSB either side
       of zero at typical (``make sweeps``, run ``zero``: -1 and 0, no fold); the logic
       bench's zero cases (0, +-0.04, +-0.5 and +-1.5 LSB, row ``logic_bench``); the
       model's full-scale ramp through zero at slow and fast (row ``model_dnl``).
   * - DR-3
     - The summing-node common mode follows the input common mode by 52 to 77 mV, which
       skews the fine current through Rin mismatch and eats the sourcing ladder's headroom.
     - serious
     - ``cmcancel`` feeds the opposite common-mode current through a matched pair during
       Integrate.
     - ``convert`` at input common mode vcm - 0.1 V and vcm + 0.1 V at typical
       (``make sweeps``, runs ``cm_low`` and ``cm_high``: codes unchanged); ``cmloop``
       and its rows ``cmcancel_phase_margin`` and ``cmcancel_drift``. The same sweeps at
       slow and fast are not run yet.
   * - DR-4
     - Steering-switch resistance in the 2R branches skews the 1/32 ratio by 0.25% per kOhm.
     - serious
     - An always-on dummy of half a switch in every series arm, and switches under 2 kOhm.
     - ``ratio`` over 40 mismatch samples at typical and at slow and fast; ``divider``
       (rows ``divider_ratio`` and ``divider_ratio_mismatch``).
   * - DR-5
     - A slow detector makes the fine range overflow its 36 counts at 4 MHz.
     - serious
     - Detector budget td_c under 20 ns and td_f under 100 ns at every corner.
     - ``detector`` at every corner (rows ``detector_coarse_delay`` and
       ``detector_fine_delay``); ``convert`` at 4 MHz (stretch row ``fast_clock``).
   * - DR-6
     - Over-range set at the 33rd coarse edge hides the top codes of each sign.
     - serious
     - The coarse phase tests a 33rd edge; ``ovr`` only when no flip comes or the
       magnitude exceeds 1023.
     - Conversions one LSB inside each end at typical (``make sweeps``, run ``ends``:
       -1023 and 1022 without ``ovr``); the logic bench's range-end and over-range cases
       (+-1022.5 and +-1023.5 LSB without ``ovr``, +-1024.5, +-1060 and +-1280 LSB with
       it, row ``logic_bench``); the model's full-scale ramp, which must reach codes
       -1024 and 1023 (rows ``model_inl`` and ``model_dnl``).
   * - DR-7
     - The loop gain of the integrator is zero at DC, so it can't show 62 dB.
     - serious
     - ``loop`` prints the OTA's gain in place, v(outp,outn)/v(gp,gn), and the margin
       at the loop's crossover.
     - ``loop`` at every corner.
   * - DR-8
     - A 10 pF cap_cmim unit is larger than the kit allows for one MIM device.
     - serious
     - Eight 5 pF units a side in a 4 x 4 common-centroid array with dummies.
     - The drawn integrator's DRC and LVS (configuration ``integrator``), and its planted
       fault, one capacitor unit left unconnected, which must fail LVS.
   * - DR-9
     - The model had no conversion gain, worth 1.6 to 3.5 LSB through the bench source alone.
     - serious
     - A block run measures the integrate slope through the bench source against the
       coarse slope at each corner.
     - The model's block runs measure the conversion gain at each corner; ``agree``
       compares the model with three transistor conversions at every corner (row
       ``model_agreement``).
   * - DR-10
     - rhigh input resistors fall 2300 ppm/K and swing the integrator out of range at
       70 C fast.
     - serious
     - Rin in rppd.
     - ``convert`` at fast; the crossing runs outside CI.
   * - DR-11
     - The gate-side auto-zero switch leaks onto a small capacitor.
     - lesser
     - T-switch with its middle node at vcm; auto-zero capacitors of 2 pF or more.
     - ``ratio`` ``az_residual_uv``.
   * - DR-12
     - A reset in mid-conversion leaves up to 0.8 V on Cint.
     - lesser
     - Reset holds the clear state; clear switches under 1.4 kOhm at slow. During clear the auto-zero path to vcm is opened and the summing nodes
       follow the outputs, because tying the outputs to vcm through the switches let the
       CMFB offset drag the vcm divider down.
     - The logic reset test (row ``logic_reset``) and the logic bench's resets in
       Integrate, the coarse ramp and the fine ramp, each followed by a checked
       conversion (row ``logic_bench``); ``convert`` clears Cint in the Done clock between
       conversions of -0.5 and +0.5 V.
   * - DR-13
     - A registered steering output stops the coarse ramp a clock late.
     - lesser
     - The steering flip-flops load, a few ns after the edge, the decode of the registers
       that the edge has just settled, detector sample included, so a ramp still stops at
       the first edge that sees the flip (see DR-32).
     - ``convert`` codes; the logic bench, whose expected codes stop each ramp at the
       first rising edge after the detector flips (row ``logic_bench``; its planted
       fault, the fine ramp stopped on the wrong detector level, must fail it).
   * - DR-14
     - The vcm divider must settle within the 20 us start-up.
     - lesser
     - Thevenin resistance times bypass capacitance under 5 us.
     - ``startup`` includes vcm in ``settle_us``.
   * - DR-15
     - Auto-zero closes the OTA at unity feedback with less margin than in the loop.
     - lesser
     - Margin checked in that configuration too.
     - ``loop`` prints ``az_pm_deg`` (no row).
   * - DR-16
     - Auto-zero residual and leakage share the 1.5% ratio budget with ladder mismatch.
     - lesser
     - Budget: ladder 0.9%, auto-zero 0.3%, leakage 0.2%, switch resistance 0.1%.
     - ``ratio`` over 40 samples; ``divider`` (row ``divider_ratio_mismatch``) and
       ``leakage`` (row ``summing_node_leakage``).
   * - DR-17
     - CI time.
     - lesser
     - Short decks, one thread a run, the convert run on the critical path.
     - Wall times of ``.ci/run`` and of ``convert`` at typical in the README.
   * - DR-18
     - Auto-zero in one clock can't settle with each OTA output driving Cint: 500 uV of a
       3 mV offset remains.
     - serious
     - Cint is cleared in the Done clock and auto-zero gets two clocks; the gate-side
       switches open half a clock before its end (1.5 clocks of settling).
     - ``ratio`` runs the state machine's own timing and prints ``az_residual_uv`` over 40
       mismatch samples.
   * - DR-19
     - The ratio bench measured one polarity without the input resistors, so an offset
       term of fixed sign could hide.
     - serious
     - ``ratio`` is the whole converter (input resistors at vcm) and takes the worse of
       the two polarities.
     - ``ratio`` over 40 samples.
   * - DR-20
     - With no idle state the auto-zero switches stay open between conversions and the
       gates drift off by leakage.
     - serious
     - Idle holds the gate-side switches closed with ph1 and ph2 running; after a reset
       the state machine waits 33 clocks before it takes a start.
     - ``convert`` starts from idle; ``drift`` converts from drifted gate and CMFB
       voltages (DR-24).
   * - DR-21
     - The canceller's feedback amplifier may ring with its sense resistors and input
       capacitance, and no row shows it.
     - serious
     - Its loop is compensated for margin with its real resistors and parasitics.
     - ``cmloop`` at every corner, project row ``cmcancel_phase_margin``.
   * - DR-22
     - The loop bench copied the integrator's network, so once the core is drawn the loop
       rows would judge a schematic copy that can drift from the integrator.
     - serious
     - The integrator is wired from leaves (ota, cmfb, intcap); the loop benches place the
       same leaves around their probes from one shared fixture.
     - ``loop`` in the main configuration and ``intloop`` in the integrator's, both on
       the extracted leaves (rows ``loop_gain``, ``loop_phase_margin``,
       ``cm_phase_margin``, ``integrator_loop_gain``).
   * - DR-23
     - The margins, noise integral, settling time and delays are computed in ngspice
       control blocks that no test checks.
     - serious
     - The measurements are shared include files, each with a known-answer deck built from
       ideal elements, and a missing input reads as a failing figure.
     - ``tests/test_bench_measure.py`` (16 cases, run by ``make test``).
   * - DR-24
     - After a long idle the auto-zero gates and the CMFB node may start far from their
       settled levels.
     - serious
     - Idle and reset hold the gates on the outputs, so the first conversion settles.
     - ``drift``: gates 0.3 V apart from their level, cmc at the supply; project row
       ``drifted_start`` (code within 1 LSB of the next, settled conversion).
   * - DR-25
     - Wiring on the detector's high-impedance nodes slows its coarse decision past the
       budget at slow.
     - serious
     - Clear tracks around d1n, d1p and o2 to o4 in the drawn detector.
     - ``detector`` on the extracted detector, project row ``detector_coarse_delay``.
   * - DR-26
     - The corners pair fast with hot and high supply only; a block can fail where the
       ranges cross.
     - serious
     - Every block bench and a conversion run at four crossings.
     - ``make crossings`` (record in the crossings document); ``make mismatch`` for 10
       samples of the ratio at slow and fast and of a conversion at typical.
   * - DR-27
     - Coupling between outp and outn in the capacitor array eats the differential margin.
     - lesser
     - Bottom-plate lanes under their own side's summing lane; the two outputs couple by
       42 fF.
     - ``loop`` and ``intloop`` on the extracted array.
   * - DR-28
     - With the drawn leaves extracted, transients that carry the state machine stop on a
       too-small timestep at detector flips, and which runs stop changes with the solver
       setting; Icarus cannot restart inside one ngspice process.
     - serious
     - The convert, ratio and drift benches run through a retry script that starts the deck
       afresh at the next setting of a fixed list when one stops, and prints the setting
       that finished.
     - ``convert``, ``ratio`` and ``drift`` at every corner and ``ratio`` over 40 samples;
       every stopped run is kept in its run folder.
   * - DR-29
     - In the drawn capacitor array the gate track ran beside the output track, 22.9 fF
       against the 2 pF auto-zero capacitor. With the gate held by the OTA the summing node
       follows the output by v/87, which bends the transfer into an odd-symmetric S (model
       INL 2.1 LSB at fast) that three conversions at -0.5, 0 and +0.5 V can't show.
     - serious
     - The gate track lies between the sum and mid tracks, which hold still (0.29 fF).
     - ``model`` at slow and fast (row ``model_inl``), whose block runs read the
       integrator's droop at rest; ``agree`` at every corner.
   * - DR-30
     - A fine ramp that reaches its 36-clock limit without the detector flipping back (a
       stuck detector, a large ratio error) ends with 32 Nc - 36 and ovr low, a wrong code
       with no flag.
     - lesser
     - ovr is also set when the fine ramp ends without the flip back, and the code is
       clamped as for over-range, so ovr means that the conversion has no usable measurement.
     - The logic bench's stuck-detector cases: held after the coarse flip at +-500.5 and
       +-3.5 LSB, held low and held high from the start, each expecting ovr with the
       clamped code (row ``logic_bench``).
   * - DR-31
     - ``NEG_SHIFT`` = 1 keeps the step at zero under half an LSB only while 2 td_f/T stays
       under 0.5 (62.5 ns at the 4 MHz clock), but the row ``detector_fine_delay`` allowed
       100 ns, so a detector between the two would pass and fold the transfer at zero.
     - lesser
     - The row is tightened to 60 ns, with the shift as its reason, and to 48 ns since the
       steering lines follow clk_steer, whose delay of up to 14 ns adds to the detector's
       (DR-32).
     - ``detector`` at every corner (row ``detector_fine_delay``, worst 44.6 ns at slow in
       the CI run of commit 65b7f2f).
   * - DR-32
     - The steering lines were decoded from several flip-flops, so at the first coarse edge,
       where the sign source changes while the detector flip-flop updates, a glitch can steer
       the wrong polarity into the summing node for a moment. d_cosim and static timing
       can't show it.
     - lesser
     - Each steering line is its own flip-flop, and the counters and the sign follow these
       flip-flops. Loading them on the clock edge with the decode of the next state made the
       detector reach seven flip-flops through paths of 0.93 to 1.50 ns (slow Liberty), so a
       flip in that spread could split the lines for one clock and move that conversion by up
       to 32 LSB, about 2 conversions in 1000. The detector is now sampled by zff alone, and
       the steering flip-flops run on clk_steer, clk behind a delay line of 18 of the kit's
       delay cells in the state machine (4.2 to 11.3 ns over the Liberty corners). They load
       the decode of the registers that the edge has just settled, so every line changes once,
       a few ns after its edge in the conversion table, and all six take one sample.
     - The flow's count of flip-flops that the detector reaches besides zff, its check that
       every steering port comes from a flip-flop, and its timing of the paths into the
       steering flip-flops against 4 ns and of the line against 4 and 14 ns (rows
       ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack``); the logic bench with the
       line's delay in its expected codes and its planted fault (row ``logic_bench``); the
       reset test (row ``logic_reset``); ``convert`` codes.
   * - DR-33
     - The supply-current row reads i(vsup) alone while the state machine runs in d_cosim
       and draws nothing.
     - lesser
     - The flow gives the logic's power and current at the typical Liberty corner from a
       gate-level run of the routed netlist over ten conversions at 2 MHz, and the README
       and datasheet give it beside the analog figure, which excludes it.
     - ``flow`` prints ``logic_power_uw`` and ``logic_idd_ua`` (no row).
   * - DR-34
     - The ``model_agreement`` row names -0.5, 0 and +0.5 V, while ``agree`` converted
       +1.5 mV, -0.6 V and +0.6 V.
     - lesser
     - ``agree`` converts +1.5 mV (zero with a clean sign), -0.5 V and +0.5 V. The +-0.6 V
       conversions were dropped to keep three conversions a corner in CI.
     - ``agree`` at every corner (row ``model_agreement``).
   * - DR-35
     - ``signoff sim ... convert --at x1=0.3`` converted the deck's own inputs, because the
       deck set x1, x2, x3 and cm_offset after signoff's header, so every ``--at`` of an
       input was overridden.
     - lesser
     - The inputs are defaults that open the deck; the retry script writes them above the
       header, so a header value wins. ``make convert X="0.1 -0.2 0.3" CORNER=slow``
       converts inputs of the user's choice.
     - ``tests/test_tran_retry.py`` (defaults above the header); one run of the convert
       bench at typical with x1, x2 and x3 of 0.1, -0.2 and 0.3 V by ``--at``, which read
       124, -250 and 374. ``make sweeps`` was not run again.
   * - DR-36
     - The canceller amplifier's offset spread moved the summing nodes' common mode by up
       to 5 mV over Integrate in 10 mismatch samples, against the 3 mV budget, and a larger
       input pair or wider resistors did not reach it.
     - lesser
     - The amplifier stores its offset while int is low. Its first version gave the
       drifted-start conversion 14 LSB at slow, because the storage pair and the sensing
       pair shared one tail and a large stored error took the sensing pair's current. Each
       pair now has its own tail. That design came from the open row, not from a review.
     - ``cmloop`` over 10 samples at typical (row ``cmcancel_drift_mismatch``); ``drift``
       at every corner (row ``drifted_start``).
   * - DR-37
     - The gate-side auto-zero switches open on a falling edge, which ends a CMFB phase, so
       the CMFB's share kicked the output common mode as the gates let go and the gates
       stored its differential part, up to 82 uV at the summing nodes in 40 samples against
       the 50 uV budget.
     - lesser
     - Neither CMFB phase runs in the last auto-zero clock. Each phase gate takes an enable
       flip-flop on the falling edge, so the gates stay two-input clock gates.
     - ``ratio`` over 40 samples at typical (row ``autozero_residual``); the flow's hold
       checks of the phase gates (row ``flow_hold_slack``); the logic bench (row
       ``logic_bench``).
   * - DR-38
     - Idle held Cint's 80 pF on vcm, the CMFB's reference, so vcm rang 30 us after
       power-up.
     - serious
     - Cint cleared 16 clocks after reset; idle ties the summing nodes two clocks only.
     - ``startup``, every corner (rows ``bias_settle``, ``bias_start``).
