.. ------------------------------------------------------------------
.. design_review.rst
.. Findings of the plan's review and what covers them
.. ------------------------------------------------------------------

==================================
gainwake-tia design review
==================================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and with small models, and the
plan was fixed before any cell was drawn. A second reading of the plan added
cases R1 and R2, and a review of the first transistor-level circuit, with
single benches run at single corners, added DR13 to DR16. A review of the
drawn core, the model and the sequencer's sign-off added DR17 to DR21, and
a review of the low-gain mode, with single benches on the extracted core,
added DR22 to DR25. The table below keeps each finding with its failing case,
its severity, the fix and the test or run of this project that covers it.
Rows and benches named here are in ``signoff/tia.toml``.

1. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - At ss, 1.62 V, -40 C the LVT input pair starves above 0.80 V of input.
       Outputs left near vdda, an aborted wake-up or `a` released from vssa
       lift the inputs there, `a` falls, MP turns fully on and the amplifier
       latches with `ready` still rising.
     - `hold` ties both outputs to `vcm` and each `a` to `vrab` during
       power-down and start-up. The fixed sink part is 4 uA, below the 5 uA
       cascode branch.
     - Rows ``wake_rail`` and ``wake_abort`` (with their order rows) at every
       corner.
   * - DR2
     - high
     - Steering `ibias` to vssa in power-down keeps 5 uA flowing from a
       reference fed by vdda.
     - A series switch opens the reference branch in power-down.
     - ``pdown`` feeds `ibias` from vdda through a pMOS mirror in the bench
       fixture, so any path counts in ``powerdown_current``.
   * - DR3
     - medium
     - A pMOS LVT error-amplifier pair leaves 0.15 V across its tail at ss
       with `vrab` at 0.85 V.
     - nMOS LVT pairs in both error amplifiers, `vrab` tracking an nMOS LVT
       V_GS near 0.78 V.
     - Row ``headroom`` (at least 50 mV) at every corner.
   * - DR4
     - medium
     - A fixed THD drive gives 0.875 Vppd at ff and 1.09 Vppd at ss.
     - The drive is 0.5 V over the corner's transimpedance at 50 kHz.
     - ``thd`` prints ``vppd`` and its script fails the run outside
       1.00 +/- 0.02 Vppd. The script's tests check a known tone.
   * - DR5
     - medium
     - With crossover at 4 MHz the second pole sits only 2 times above it
       and the margin falls to 45 to 52 degrees. The common-mode loop reads
       48.6 degrees with a CMFB transconductance of 0.5 gm1.
     - Crossover 2 to 3 MHz, second pole 2.7 times and error-amplifier
       poles 5 times above it, CMFB transconductance at most 0.35 gm1.
     - ``stability`` at every corner prints each crossover beside its
       margin (rows ``dm_phase_margin``, ``cm_phase_margin``).
   * - DR6
     - medium
     - HD3 at 150 kHz sees 28 dB of loop gain, and a weak-inversion output
       stage gives -26 dB open loop, so the stretch row is missed.
     - Output devices at an inversion coefficient of 1 or more, stage HD3
       at -32 dB or better at 33 uA peak.
     - Row ``classab_hd3`` at every corner.
   * - DR7
     - medium
     - Sized for 3 mV sigma, 30 samples print a 3 sigma above 10 mV about
       18 % of the time.
     - Matched pairs sized for 2.7 mV sigma and drawn as separate
       instances.
     - ``offset`` with 30 fixed-seed samples (stretch row
       ``offset_3sigma``).
   * - DR8
     - medium
     - The library's fixed-width res_high_po cells become noiseless
       B-sources in ``.noise``.
     - Benches load only the combined library that signoff supplies.
     - Row ``fbnet_noise``: one feedback network against 4kT/R at 27 C.
   * - DR9
     - high
     - A mirror-loaded error amplifier of gain 18 to 52 makes the local loop
       through Cc oscillate near 33 MHz and sets Iq by offsets.
     - Error-amplifier gain bounded near 2 by 100 kohm from each output to
       its replica gate.
     - Rows ``dm_gain_margin``, ``cm_gain_margin`` (at least 10 dB),
       ``classab_iq`` and ``classab_iq_high`` (6 to 24 uA over 30 samples).
   * - DR10
     - high
     - Broken at the amplifier input or at `cmfb`, the local loop through
       Cc stays closed and an oscillating amplifier reads 100 degrees.
     - Each loop is also broken at the output wire between the output
       devices' drains and `out`, where every loop passes. A small-step
       transient shows that ringing dies out.
     - ``stability`` (breaks ``dm:out``, ``cm:out``) and row
       ``step_ringing``.
   * - DR11
     - high
     - A plain ``.op`` lands in the dead state of DR1.
     - Fixed sink part 4 uA. Every bench that starts from an operating
       point prints figures only when the input-pair tail carries more
       than 10 uA.
     - The live check in ``ac``, ``noise``, ``thd``, ``offset``,
       ``power``, ``headroom`` and ``stability``, and row ``wake_rail``.
   * - DR12
     - medium
     - Folding sinks of a few um^2 push the input noise to 1.0 to
       1.5 pA/rtHz through their flicker.
     - Sinks of 40 to 48 um^2 with L of 4 um or more.
     - ``noise`` (row ``input_noise``) prints its largest contributors.
   * - DR13
     - high
     - The output-stage Iq follows the draw of 1 um^2 replica diodes and
       pMOS mirrors rather than their ratio. At ss, -40 C Iq spans 6.8 to
       21.1 uA over 30 samples, and 8.3 to 25.4 uA with a second seed.
     - Replica diodes XP3/XP4 and XN7/XN8 at 9 um^2 (2 x 3 um, L 1.5, W/L
       ratio to MP and MN kept) and EA_N mirrors XN3 to XN6 at 4 um^2.
       Larger replicas and error-amplifier pairs were tried and cost too
       much local-loop margin (design notes 10, 13 and 14).
     - Rows ``classab_iq`` and ``classab_iq_high`` with 30 samples at every
       corner; ``make mismatch-records`` runs a second seed and 100 samples
       at ss, -40 C.
   * - DR14
     - medium
     - The vbpc sink XM36 keeps 8 mV of saturation margin at ss, -40 C, and
       ``headroom`` reads core devices only.
     - The FC pMOS cascodes and their replica XM35 are LVT, so vbpc sits
       0.4 V above vssa at ss, -40 C (design note 11).
     - Row ``headroom`` also reads every bias device that must saturate.
   * - DR15
     - medium
     - The step enters at the input and is read 3 us later through the
       feedback pole, so ringing of the local loop near 15 to 25 MHz is not
       seen.
     - 2 mV steps in series with the output wires, differential and common
       mode, read 0.5 us after the edge.
     - Row ``step_ringing`` takes the worst of the three steps.
   * - DR16
     - medium
     - ``ready`` rises 20 cycles after ``bias_en``, 11 to 11.5 us after
       ``enable``, while the output settles within 4.7 us. A chip that
       waits for ``ready`` loses 6 us of every listening window, and
       ``ready`` comes later than the 10 us that the wake-up allows.
     - Ready count of 14 cycles, so ``ready`` rises 8 to 8.5 us after
       ``enable``, still more than 3 us after the settled output at every
       corner and mismatch sample.
     - Row ``ready_time`` (enable to ``ready``, at most 10 us) beside the
       order rows ``wakeup_ready_order``, ``wake_rail_order``,
       ``wake_abort_order`` and ``wake_mismatch_order``.
   * - DR17
     - high
     - The class-AB local loop falls under 50 degrees at ss, 1.62 V, -40 C
       with the resistors high and the MIM capacitors low, a corner that
       the kit defines and that sign-off's corners cannot express. No
       stability row drew mismatch.
     - A lag branch across each error-amplifier resistor (RSP/CSP,
       RSN/CSN), drawn in the class-AB cell, first 200 kohm and 0.5 pF
       across 80 kohm and now 128 kohm and 1 pF across 96 kohm (design
       note 32). It lowers the error-amplifier gain above about 1.3 MHz and
       lifts the gate poles, while the full resistor stays in place at
       150 kHz. A bare capacitor across the resistor lost margin (design
       note 25).
     - Rows ``dm_phase_margin_mismatch`` and ``cm_phase_margin_mismatch``
       (30 samples at ss_cold), and the ``stability_crossed`` rows at
       ss_cold with res-high, cap-low and at ff_hot with res-low, cap-high;
       ``classab_hd3`` and ``thd`` at every corner.
   * - DR18
     - medium
     - The model's bandwidth row is set by the feedback network and the
       mixer capacitance, so a model with half the first-stage
       transconductance still passes it.
     - The model bench also compares the closed-loop transimpedance at
       2 MHz, where the amplifier's loop gain sets it (design note 24).
     - Row ``model_tz_2m`` at every corner beside ``model_bandwidth``;
       the model test on halved gm1 and gm2.
   * - DR19
     - medium
     - The output common mode follows vdda at -13.9 dB at 10 kHz, so
       ripple on vdda moves the mixer's common mode.
     - The bias mirrors are drawn to the finger widths of their diodes and
       the CMFB and folding loads are matched to them, so the output
       common mode holds when the reference current moves with vdda
       (design note 26).
     - ``psrr`` rows ``psrr_cm`` (nominal) and ``psrr_dm`` (30 samples) at
       every corner; the datasheet states both at 10 kHz and 1 MHz.
   * - DR20
     - low
     - The power-down vccd current leaves out the sequencer, which runs in
       d_cosim and draws nothing in the bench.
     - Not built here. It comes with the hard macro, where the sequencer's
       routed cells are simulated at transistor level.
     - Open; the hard macro's issue.
   * - DR21
     - low
     - The folding sinks and the pMOS loads were interdigitated ABAB, not
       common-centroid, so a linear gradient reaches the offset.
     - ABBA placement with end dummies on the sink and load rows of
       ``layout/tia_fc.tcl``, as the input pair has.
     - ``signoff run signoff/core.toml`` (DRC, LVS) and the offset rows on
       the extracted core.
   * - DR22
     - high
     - In the low-gain mode at ff_hot the differential loop falls to 46.3
       degrees over 30 mismatch samples (10 of 30 under 50) and its gain
       margin to 9.72 dB. No stability row drew mismatch in the low-gain
       mode or at ff_hot.
     - Cc of six 27.5 um MIM units (9.6 pF), which lowers the low-gain
       crossover at ff_hot from 2.4 to 1.7 MHz, and Rz four times longer
       (about 2.2 kohm), drawn (design note 40). Rz six times longer alone
       lost the margin at ss_cold.
     - Rows ``dm_phase_margin_mismatch``, ``cm_phase_margin_mismatch`` and
       ``dm_gain_margin_mismatch`` (30 samples, ss_cold and ff_hot) and
       their ``_lo`` rows in the low-gain mode, the ``_lo_low_supply``
       rows at ff_hot with vdda and vccd at 1.62 V, and the
       ``_crossed_lo`` rows on the crossed resistor and MIM sections.
   * - DR23
     - medium
     - A 1 uA tone at 50 kHz comes out 1.09 dB higher under a 50 uA
       differential blocker at 2 MHz, and the output offset moves by
       2.07 mV.
     - The blocker steered the whole tail current into one fold, whose
       sinks could not take it, so the fold rose and the pair entered
       triode and recovered late. A diode-connected clamp on each fold
       (MK1, MK2 in ``tia_fc``) takes that current (design note 39).
     - ``blocker`` bench, rows ``blocker_tone`` and ``blocker_tone_lo``
       (tone change within 0.5 dB) at every corner, with the offset shift
       printed beside them.
   * - DR24
     - medium
     - The bias block and the feedback networks were simulated without
       wire loads, and each 10 pF MIM of the feedback network was a single
       70.7 um square that the kit's generator cannot draw.
     - Both schematics carry estimated wire loads with their reasons. Each
       10 pF is a 3 by 3 array of 23.45 um units with its bottom plates on
       the output and their 89 fF to substrate in place (design note 37).
     - The low-gain stability rows above, run with these loads.
   * - DR25
     - low
     - ``tools/setup`` stopped at ``pip install`` where ``python3`` is the
       distribution's, which refuses pip (PEP 668).
     - NumPy, pytest and matplotlib come from the distribution's packages;
       pip serves only another python3 first on PATH (design note 38).
     - ``.ci/run`` from a clean clone with an empty HOME and only the
       system's directories on PATH, and with the usual PATH.
   * - DR26
     - low
     - `ready` counts clock cycles, not supplies: a wake-up begun while
       vdda ramps raises it early.
     - Datasheet wake-up timing and both pin tables: `enable` or `rst_n`
       low until both supplies are in range.
     - No bench ramps the supplies.
   * - R1
     - high
     - A slow pole on `cmfb` or at the first stage is hidden from a break at
       the outputs, where the local loop through Cc dominates near
       crossover. The common-mode loop can then read 64 degrees while it has
       44.
     - The loops are also broken at the amplifier inputs (differential) and
       on the cmfb net (common mode), and each mode reports the smaller
       margin. Broken on the cmfb net, the circuit has an open-loop
       right-half-plane pole (design note 6), so margins are read as the
       angle between T and -1.
     - ``stability`` (break ``dm:in``) on the drawn core, and
       ``stability_cmfb`` (break ``cm:cmfb``) on the schematic cells, rows
       ``cmfb_phase_margin`` and ``cmfb_gain_margin``, because the cmfb net
       lies inside the drawn core.
   * - R2
     - medium
     - With 5 uA of input during `hold`, the inputs sit far from 0.6 V, the
       input pair steers fully and pulls `vrab` down, which can eat the
       wake-up margin at ss, -40 C.
     - The bias block's start-up path drives `vrab` from a stiff replica
       while `startup` is high. In the ``wake`` deck at ss, -40 C, run by
       hand with `vrab` and the inputs saved, the inputs reach
       1.00 V and 0.58 V during `hold`, `vrab` stays at 0.868 V, the output
       overshoots to 0.645 V against 0.438 V after `hold` falls and settles
       4.76 us after enable. Tying the inputs to `vcm` during `hold` was not
       built.
     - ``wake`` with 5 uA of input from the start, at every corner.
