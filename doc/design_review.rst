Design review
=============

The plan was reviewed before any circuit existed, by reading and hand
calculation only. The table keeps each failing case, its severity, the fix taken
into the design, and the test or run that covers it in this project. "Not yet
covered" means that no bench or run of ours shows the case yet, and the reason is
given.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - Regular-threshold pfet pairs at ff, 85 C and 0.3 V input common mode
       forward-bias the source junction and spread Gm over common mode.
     - Pairs in pfet_01v8_lvt, load in nfet_01v8_lvt, VBG from a replica that
       holds the sources a margin above the load's VGS.
     - gm_cm and bulk benches at every corner (rows gm_cm_ratio and
       bulk_current_stretch). One run at ff, 85 C, 1.62 V, recorded in
       the notes "Runs outside CI". The planted fault ``pair_a_regular_vt`` puts pair A
       back in pfet_01v8 and must fail gm_cm_ratio.
   * - R2
     - blocker
     - The partially positive feedback load passes only (1-alpha)/(1+alpha) of
       its current each way, so the DAC step cuts off one MLN.
     - Both pairs degenerated alike, and 1.5 tail units of standing current
       added at nodes X1 and X2.
     - dc prints the least MLN current (``mln_min_ua``) over both counting
       windows; rows conversion_typical and conversion.
   * - R3
     - blocker
     - Undegenerated bulk-driven pairs give HD3 of -46 to -59 dBc at 0.3 V peak.
     - Degeneration raised until HD3 reached about -70 dBc at typical.
     - gm_cm prints HD3 at 0.3 V peak at codes 0 and 31 at every corner. The
       -74 dBc budget is not met yet and is listed in ``signoff/pending``.
   * - R4
     - blocker
     - k1 near 1 with T/2 of delay drives V2 to about 5 V differential.
     - k2/k1 near 3.4 and k1 near 0.14, from the loop equations in
       ``tobera/loop.py``.
     - dc and the model bench print ``v1_peak_v`` and ``v2_peak_v``; the model
       bench's sqdr row (model with its noise off, at least 68 dB) holds the loop
       with its circuit errors. Both peaks are above their budgets (listed).
   * - R5
     - major
     - A -90 dBFS quantization budget cannot be met by a 1-bit loop with T/2 of
       delay.
     - Quantization budgeted at -77 dBc.
     - The model bench prints ``sqnr_db`` of the ideal loop with the corner's k1
       and k2 beside ``sndr_db`` and ``sqdr_db``.
   * - R6
     - major
     - A sign read at the sine's peak is biased by offsets referred to V2.
     - The tester steps the comparator's sampling phase and takes the midpoint
       of the two crossings.
     - The trim bench's confirming transient reads V2's phase through the
       comparator at the pin BIT, at every corner and on the 10 seeds, and the
       trim rows take the worse of its error and the fit's (note "Trim
       procedure").
   * - R7
     - major
     - A 1.4 to 1 trim range does not cover the crossings of process, cap and
       temperature.
     - 24 fixed units plus 31 switched units, about 2.1 to 1 in Gm.
     - trim_fo at every corner, and trim_fo_crossings at the four crossings of
       supply and temperature for each corner (missed at five of twelve, listed).
   * - R8
     - major
     - Trimming only the tail current takes trim leverage away from a
       degenerated pair.
     - The degeneration conductance is switched by the same TRIM bits (24 base
       units plus binary legs, each through an nfet and lvt pfet pair), so D
       stays constant over codes.
     - gm_cm prints HD3 and the enhancement at codes 0 and 31; trim_fo.
   * - R9
     - major
     - Five sign-only decisions leave up to one full step of error.
     - A sixth decision tests code c+1 half a step above the target and keeps
       the nearer code.
     - The trim bench runs that search; ``tests/test_trimsearch.py`` checks it
       against known fo(code) tables.
   * - R10
     - major
     - The load pole and test gates nearly off at ss_cold shift the -90 degree
       crossing.
     - fo reported from a fit of the whole biquad; test gates in wide lvt nfets.
     - trim prints ``extra_phase_deg`` beside the fitted fo at every corner.
       The sign-off run read 1.76 degree at tt, 2.48 at ss_cold and 0.93 at
       ff_hot, over the 0.5 degree budget (listed).
   * - R11
     - minor
     - Pair B wells load V2 only in test mode and move fo there.
     - Well load budgeted at 0.5% of 2C2.
     - trim fit at every corner. The well and DAC load on V2 is well above 0.5%
       of 2C2 in this first cut (listed).
   * - R12
     - minor
     - The dc transient is long and runs twice a corner.
     - dc starts from an .ic near the settled state; faults aimed at short
       benches.
     - CPU time of one dc run at typical is recorded in the note "CPU time of
       the benches".

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - What we did
     - Covered by
   * - 1
     - Each corner was re-trimmed at its own temperature and supply, but a part
       is trimmed once on the tester, at 27 C.
     - The trim bench searches each process corner at 27 C and 1.8 V and then
       fits fo at the corner's own temperature and supply with that code held.
       The dc bench runs the same search (``tobera/tester.py``) and converts with
       that code.
     - trim_fo at ss_cold and ff_hot. With the code held, the fitted fo lands
       within 1.9% of the target at every corner.
   * - 2
     - A target corrected per corner for pair B's compression hides the error
       of a tester that applies one frequency.
     - One target frequency for every corner and seed, raised by the typical
       compression. The trim bench measures pair B's compression at the full DAC
       step at the corner and adds the fo error that its difference from the typical
       value gives to ``fo_error_pct``.
     - trim_fo, trim_fo_mismatch.
   * - 3
     - The 0.5 degree phase budget and the noise budget pull the load size in
       opposite directions.
     - The noise bench now measures the noise, and the load was resized with the
       test-mode phase measured beside it (noise notes). The tester's frequency is
       corrected for the typical extra phase; the spread is budgeted.
     - noise bench; trim prints ``extra_phase_deg`` and ``extra_phase_spread_deg``.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - blocker
     - Lower pair degeneration makes Gm follow gm's temperature law, and the code
       is held from 27 C.
     - D stays near 7, since HD3 needs it (noise notes, "Attempts"). VBG sits a
       VGS multiplier below VCM, so Gm no longer moves with the supply through the
       common mode. MLP's 4.15 um fingers sit in another width bin of the kit model
       than MLN's 6 um fingers, which gives alpha a rising temperature coefficient;
       the width went from 4 to 4.15 um when the extracted int1 read 1.08% at
       ff_hot (note "Design failures").
     - The trim bench prints ``fo_drift_pct``, the held-code fo drift from 27 C and
       1.8 V to the corner, held by the row fo_drift at 1% (0.16% at ss_cold, 1.60%
       at ff_hot and missed, int1 extracted). At the crossings of supply and
       temperature it reaches 8.32% (ff_hot's process, 85 C, 1.62 V, int1
       extracted; listed).
   * - D2
     - major
     - The bulk junction is worst at slow and hot, and a -6 dBFS tone at 0.3 V
       common mode takes a pin to 0.15 V.
     - VBG from VCM sits lower at 1.62 V, so the sources' forward bias falls at low
       supply, and no noise lever raised the sources.
     - The bulk bench prints ``current_pin_na`` with the pins at 0.15 V and 0.45 V.
       On the schematic the run at ss, 85 C and 1.62 V gave 119 nA into the pin at
       0.15 V. The drawn input devices share their source between their two
       fingers, so the extracted source junctions are half the schematic's estimate,
       and the same run with int1 extracted gives 14.5 nA, within the 30 nA budget
       (note "Runs outside CI", where the rest of the difference is not analysed).
   * - D3
     - major
     - Full scale follows the input common mode, since pair B's wells sit at VCM
       +/- 0.3 V.
     - Stated, not cured: the transfer bench prints the gain against ideal and HD3
       at 0.3 V, mid-supply and VDD-0.3 V.
     - Transfer bench at every corner. The dc runs at both ends of the common-mode
       range at tt are recorded in the note "Runs outside CI" (density errors 0.059
       and 0.043, listed). The curves bench (``make curves``) gives the model's SNDR at the
       three common modes, stated in the datasheet.
   * - D4
     - major
     - A 1-bit loop's 256-clock window error differs between model and transistors
       once their bit streams diverge.
     - The model starts from the transistors' V1, V2 and DAC state at the edge
       before each counted window, and model_dc prints beside the raw difference
       the difference corrected by each run's first-integrator change.
     - model_dc at every corner (row model_agreement, raw difference), with
       pytest cases of known answer for the correction (``tests/test_agreement.py``).
   * - D5
     - minor
     - The dc transient and the confirming transients outrun CI's time.
     - The dc bench keeps its length; its two signs run side by side, each from
       reset, with a 5 ns largest step. The confirming transient is 199 clocks,
       with a second run only where a flip falls outside the first run's slide.
     - CPU per bench with int1 extracted in the note "CPU time of the benches"; CI's
       wall time in the README.

Findings on the quieter first integrator
----------------------------------------

The plan to chop int1's load was read against the requirements, the recorded
figures and the landed circuits. Chopping was set aside and the load was
source-degenerated instead.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - blocker
     - A chopper at fs/2 reverses the load's differential X voltage every clock, so
       the settling of X no longer cancels between transitions. About -68 dBc of
       HD3 at an 8% loss, and with the load's offset it folds shaped noise into the
       band. Neither the DC transfer nor a linear model pole can see it.
     - No chopper. The load is built from equal unit fingers, each with its own
       source resistor, and the cascode gate VCN comes from a replica that carries
       the same resistor.
     - Transfer and noise benches at every corner on the new load (rows
       hd3_midsupply and noise), the load bench (rows load_degeneration,
       headroom_md and headroom_pairs) and the model's sndr row.
   * - C2
     - major
     - A chopper clock that trails the DAC selects by 0.1 ns between its rising and
       falling delays folds 80 to 100 uVrms of shaped noise into the band, which
       neither .noise, the model nor the 256-clock count shows.
     - No clocked element inside the loop filter. The TRIM4 switches of the load
       are static.
     - None needed while no clocked element sits inside the loop filter.
   * - C3
     - major
     - The model read one pole from each integrator's Gm lag at 1 MHz, so a net
       phase lead in int2 (ss_cold) became "no pole".
     - Each integrator's X element is fitted to its lags at fo and at 1 MHz, a lead
       goes to the model as a zero, and a fit that misses either lag by more than
       0.4 degree fails the bench.
     - Model bench at every corner (prints both lags of both integrators) and
       pytest cases with a known pole, a known lead and garbled lags
       (``tests/test_model_blocks.py``).
   * - C4
     - major
     - With the X pole fixed by C_X, a degenerated load lags more at fo, and the lag
       moves with temperature.
     - The typical lag goes into the tester's frequency and its spread is counted
       against the trim rows. The tester takes the extra phase as the search reads it
       from .ac at the applied frequency.
     - Trim bench at every corner and over the 10 seeds (rows trim_fo,
       trim_fo_mismatch), which prints the extra phase from the fit and from .ac.
   * - C5
     - minor
     - A model split at a held chopper would leave out the load's flicker noise.
     - None needed, since there is no chopper.
     -
   * - C6
     - blocker
     - Both references at VCM and quintic int1 curves hid tail-bias noise and the transfer's bend. SNDR missed 62 dB.
     - DAC-state noise, spline curves, quieter bias mirrors, tails at 9/8.
     - model_curve_hd3, sndr, the tone run.
   * - C7
     - blocker
     - The held code drifted 8% at 85 C and 1.62 V below the TRIM4 boundary, unseen at three corners.
     - Cause traced to the pairs' headroom and gds; three bias attempts fell short.
     - trim_fo_crossings, missed and listed.
