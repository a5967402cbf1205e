Design review
=============

The plan of the channel was reviewed before any design work, by reviewers who worked concrete cases through it at the worst corner. The table keeps each fault that they showed, with its failing case, its severity, the fix and the test or run that covers it. DR1 to DR11 are the first review of the plan. R2-1 and R2-2 come from a second reading of the plan and the specification. R3-1 to R3-5 come from a review of the first whole channel, read from its netlists and benches with simulations of the landed design. R4-1 to R4-6 come from a review of the channel with its drawn core, read from its netlists, benches and CI logs. P2-1 to P2-4 come from a review of the plan's second phase, the gain modes and the Q channel.

A case is *covered now* where a bench of ``signoff/bentune.toml`` runs it at every corner in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With test_out on the hold node, 12 pF on a 2 uA bleed settles in 155 to 240 ns against a 200 ns wait, and a sweep from code 0 with the peak at code 1 or 2 picks a code two steps high.
     - high
     - A 2 pF hold node with a 4 uA bleed (about 20 ns) behind a test_en-gated buffer, a -30 dBm tone, and a dummy frame before the first code.
     - Covered now: ``detector`` runs the procedure in one transient through the register with 10 pF on test_out, codes ascending, with q_en high (rows tuning and tuning_mismatch). The descending run in ``chain`` was dropped to keep CI short.
   * - DR2
     - A short-channel pfet_01v8 input pair with its summing node near 0.6 V leaves no tail voltage on 1.62 V at ss_cold, and the first stage starves.
     - high
     - lvt PMOS pair at L 0.35 um, mixer output near 0.3 V, summing node near 0.45 V.
     - Covered now: ``chain`` at ss_cold, and ``stability`` prints pma_tail_vds_margin_v at every corner (0.25 V at ss_cold).
   * - DR3
     - With AC-coupled LO gates every frozen phase in .op, .ac and .noise is the same point, and that point starves the quad.
     - high
     - Separate LO bias returns vb_lo_p and vb_lo_n as mixer ports, so that a bench sets each phase as DC gate levels.
     - Covered now: ``chain_nf`` drives 40 frozen phases on vb_lo_p and vb_lo_n and prints the quad current at each. ``stability`` holds the quad in a switched state through test_en.
   * - DR4
     - With the LO static in test mode all quad gates return to vb_lo, X rises, and the Gm pair's Miller load on the tank changes by a third to half a unit, so the test-mode code is not the normal-mode code.
     - medium
     - test_en switches vb_lo_p to vss and vb_lo_n to vdd, and the s11, lna_nf and detector benches load the LNA with the whole mixer in that state.
     - Covered now: ``detector`` (picked code against the small-signal gain peak) and ``chain`` (normal-mode gain at the searched code, which the search rows hold to the pick).
   * - DR5
     - A 2 % unit leaves the ss and ff corners outside the tuning range of the kit's cap corners.
     - medium
     - One unit about 2.8 % of f0.
     - Covered now: ``s11`` and ``detector`` print the best code at every corner on the extracted core, and ``s11`` prints the tank's peak frequency at every code. At ff_cold the peak of code 7 lies at 2350 to 2355 MHz, the top of the range (see R3-4).
   * - DR6
     - M1's Cgs is near 95 fF, not 0.4 pF, so the input resonates near 2.75 GHz and S11 at ff_cold is 1 dB from its limit.
     - medium
     - Cex from gate to source and Lg, Ls sized from the simulated Ct.
     - Covered now: ``s11`` at every corner. The final sizes differ from the plan (see the design notes).
   * - DR7
     - R1 loads the mixer, so the IF transimpedance is R_L·R2/(R_L + R1), not R2.
     - medium
     - Mixer and PMA budgeted as one loaded stage, PMA margin redone with the new feedback factor.
     - Covered now: ``chain`` (gain) and ``stability`` (margins with the mixer as source).
   * - DR8
     - At 0.6 mA a side the quad passes only 74 % of the RF current and clips near -32 dBm.
     - medium
     - Folding sources at 2.45 mA a side, quad near 0.95 mA.
     - Covered now: ``chain`` (gain), and ``model``, which prints the mixer's 1 dB point (mixer_p1db_v) and the chain model's IIP3 at every corner (row iip3).
   * - DR9
     - Averaging noise power over frozen phases counts the quad's slow noise in full, about 9 dB too much.
     - medium
     - White noise averaged in power, each flicker source weighted by its phase-averaged transfer from an AC injection.
     - Covered now: ``chain_nf`` prints the white and flicker parts apart, and the power-averaged figure beside them.
   * - DR10
     - vcm is vdd/2 and the start-up window is 0.80 to 1.00 V, so any common-mode error over 10 mV fails at the supply ends.
     - medium
     - A CMFB with at least 40 dB of loop gain and a static error within 4 mV.
     - Covered now: ``startup`` at every corner prints out_cm_v and its error from vcm. A ten-sample mismatch run of the ``stability`` bench outside CI spread the error from -2.3 to +3.6 mV.
   * - DR11
     - With test_en low the followers' gates sit at vdd and their sources at vss, so they draw about 2 mA and the pull-down cannot hold test_out.
     - medium
     - A PMOS header in the follower drains, turned on by test_en, and test_out pulled low only while it is off.
     - Covered now: ``chain`` prints detector_normal_ua, the detector's supply current in normal mode.
   * - R2-1
     - An NMOS error-amplifier pair on a 0.81 V vcm was expected to starve its tail at ss_cold.
     - high
     - The case did not hold for the lvt pair at L 1 um in weak inversion (tail at 0.244 V, error -2.0 mV in one operating point at ss_cold). The pair was widened to lift the tail to 0.267 V.
     - Covered now: ``stability`` and ``startup`` at ss_cold.
   * - R2-2
     - After a reset or a power cycle the register returns the tank to code 4, and nothing brings back the fused code, so a part fused at code 2 runs two codes low in the radio.
     - medium
     - A fused-code input (fuse2 to fuse0) drives the array from reset until the first serial frame.
     - Covered now: ``startup`` resets with code 2 on the fuse pins, sends no frame, and prints reset_code.
   * - R3-1
     - A two-tone test of the whole transistor chain at ff_cold, at the corner's best code, gives an IIP3 about 1.2 dB above the -30 dBm limit, and about 4 dB above it at tt. The model can only be as linear as the circuit.
     - high
     - Fixed. Block two-tones put the limit in the mixer's transconductor, which ran near threshold. It now has one tail a side with 50 ohm across the sources, and R2 in the PMA is 20 % longer to take back part of the gain.
     - Covered now: ``model`` at every corner holds the chain model's IIP3 to -30 dBm (row iip3). ``make twotone`` prints the transistor chain's IIP3 of the LNA alone, at the mixer output and at the IF pins, with the IM3 slope, and holds it to -27 dBm, outside CI because it takes 40 CPU minutes. ``make crossings`` holds the conversion gain to 31 dB at six crossings.
   * - R3-2
     - tuning_mismatch compares the detector's pick on the channel under test with the AC gain peak of a second LNA copy, which draws its own mismatch in each sample.
     - medium
     - Fixed. The ``detector`` bench sweeps the same channel's code after the procedure and reads its own tank gain at -50 dBm. The second copy is gone.
     - Covered now: ``detector`` at every corner and over ten mismatch samples at tt (tuning, tuning_mismatch).
   * - R3-3
     - The IF common mode sits about 10 mV inside the start-up window at both supply ends, while vcm alone spreads by about 4 mV and the CMFB by 2 mV (one sigma), and no mismatch run covers start-up.
     - medium
     - Fixed. The vcm divider is 16 times larger, the CMFB's mirror load is W 8 L 4, and the CM Miller capacitors are 0.8 pF. A supply-independent vcm of 0.9 V needs a reference that the IP does not have, so vcm stays at vdd/2, where both window edges are 10 mV away.
     - Covered by ``make mismatch``, 30 samples of ``startup`` at ss_hot and at ff_cold, recorded in the README. ``startup`` prints the IF differential offset beside out_cm_v.
   * - R3-4
     - At ff_cold the tank's gain still rises at code 7, so its peak lies above the array's range. Silicon moves the peak down, so only the codes below the pick absorb that.
     - low
     - Already handled by the array's range. The extracted core moved every corner down by about one code, and the README states the downward shift that codes below the pick can absorb at each corner.
     - Covered now: ``detector`` prints codes_below and codes_above, and ``s11`` prints shift_down_mhz and shift_up_mhz, at every corner.
   * - R3-5
     - The chain and startup benches wrote the LO period as 425.53 ps (2350.005 MHz), which leaks tones into neighbouring bins of a two-tone window.
     - low
     - Fixed. Every LO is written from its exact period, ``{1/2.35e9}``.
     - Covered now: ``chain``, ``startup`` and ``model`` write the LO from its exact period at every corner, and the cubic test cases of the two-tone reading check a product of known size. ``make twotone``, outside CI, reads its tones and products in exact 1 MHz bins.
   * - R4-1
     - The ``stability`` bench opened R2 and RS4 inside the PMA and carried each loop through copies written in the bench, so a changed R2 left the bench measuring the old loop.
     - high
     - Fixed. Each loop is broken inside the PMA cell by a zero-volt source, in series with R2 on each side and with RS4 at the error amplifier's gate, and the bench injects voltage through those sources and current beside them. It holds no copy of a circuit value.
     - Covered now: ``stability`` (rows pma_stability, cmfb_stability and stability_modes). The planted fault ``pma_feedback_resistor_short`` draws R2 2.46 um long, which the new bench reads as 46.2 deg at ff_cold against 62.4 deg, and which the old bench read as 62.4 deg. It still meets the specification's 45 deg, so a test of the PMA's 60 deg design target at ff_cold catches it.
   * - R4-2
     - The ``model`` bench read the mixer's pole against its held-quad gain at 1 MHz, on the skirt of the mixer's 5 MHz input high-pass, and put the pole at 1.3 to 3.5 GHz.
     - medium
     - Fixed. The bench reads the held-quad response as a two-pole band-pass from its peak and both -3 dB points, which give the passband gain, the high-pass and the output pole exactly. The switching gain must lie between 0.35 of the passband gain and 2/pi of it, or the bench stops. model_gain is the worse of the model's errors at 10 and 100 MHz IF.
     - Covered now: ``model`` and ``model_modes`` at every corner (rows model_gain and model_gain_modes), and the band-pass test cases in ``tests/cases/model``.
   * - R4-3
     - ``s11``, ``lna_nf``, ``chain_nf`` and ``model`` picked their code with the detector off the tank, one code above the tester procedure's pick at three corners, and the tuning reference saw the detector's test-mode loading.
     - medium
     - Fixed. Every bench that does not run the procedure finds its code by a test-mode AC search with the detector on the tank (``benches/measure/code_search.inc``), and takes its rows with the detector off, as in normal mode. Where a neighbour's gain lies within 2 % of the best, the search reads both codes at the procedure's -30 dBm tone on test_out and keeps the higher, because at ss_hot codes 2 and 3 lie 0.24 % apart and the procedure picks 2 where the AC search alone picked 3. Readings within 0.5 mV of the highest count as equal and the lowest of their codes wins, in the procedure and in the search, so that the pick hangs neither on the order read nor on a difference that a tester cannot resolve. The tuning reference is the AC gain peak of the same part with the detector off, read in a second process that draws the same mismatch sample, which the bench checks.
     - Covered now: ``detector`` prints the procedure's pick, the search's code and the reference at every corner and sample (rows tuning, tuning_mismatch, search and search_mismatch). ``make crossings`` holds the search to the procedure's pick at every crossing. The near-tie cases in ``tests/cases/measure`` take each order of AC gain and reading. At the ss_hot_rclow crossing the old ``chain`` bench, whose dummy frame loaded code 0 before it read code 7, picked 6 where ``detector`` and the search picked 7. ``chain`` no longer runs the procedure, and the procedure's dummy frame loads the first code read.
   * - R4-4
     - The IM3 slope between -50 and -45 dBm was 2.43 to 2.80 on transistors and bounded nowhere.
     - low
     - Fixed. The low slope came from the simulator's step control, which shortened the steps on the beat's crests and put sidebands about 53 dB down on every tone (see the design notes). Two-tone runs on transistors take even 10 ps steps, and every IIP3 is printed with its slope, held to 2.8 to 3.2 by a row. The LNA's low-mode two-tone reads at -40 and -35 dBm, since at -50 dBm its IM3 lay 100 dB under the tones and its slope came out 2.72 at ss_hot.
     - Covered now: ``model`` and ``model_modes`` (rows iip3_slope and iip3_low_slope). ``make twotone`` holds the transistor chain's and the LNA's slopes in both modes, outside CI.
   * - R4-5
     - ``make crossings`` and ``make mismatch`` simulated the raw extraction of the core, and the crossings left the ``model`` bench out.
     - low
     - Fixed. Both sweeps simulate the merged extraction that sign-off simulates, and the crossings run every bench of the channel, the model and mode benches included.
     - ``make crossings`` and ``make mismatch``, outside CI, recorded in the README and ``doc/crossings.md``.
   * - R4-6
     - The register's bench never reset with sck running or csb moving, required no count of checks and labelled picosecond times as ns, and a timed-out case passed without its guard. The fuse check used code 2, which reads the same reversed. The flow timed both corners on one extraction.
     - low
     - Fixed. The bench resets with sck running and with csb moving, fails unless each group makes its count of checks, and prints times in ns. Every expect-fail case names the error it stands for. The fused code is 6, and each flow corner is extracted with the kit's minimum or maximum RC rules.
     - Covered now: ``logic_bench``, ``logic_reset``, ``logic_flow`` and ``startup`` (row startup_code), with the logic test cases.
   * - P2-1
     - Every frame carried code[2:0], so a radio that changes gain must overwrite its fused code, which it cannot know.
     - high
     - Fixed. A frame loads the code only when its test_en bit is 1, so a mode frame leaves the fused code in place.
     - Covered now: ``logic_bench`` fuses 2, resets, sends a mode frame carrying 4 and finds the array at 2. ``chain`` sets each mode by a frame that carries the complement of the fused code, and stops unless the array still holds it, and ``iq`` sets q_en the same way.
   * - P2-2
     - A bias branch of its own for each of the I and Q paths gives about 2.3 deg and 0.5 dB of I/Q error one sigma.
     - medium
     - Fixed. Both paths' folding, tail and PMA gates hang on the one diode node of each line in ``bias``. ``q_bias`` switches only RC taps of those lines, through lvt transmission gates with the off level from a rail switch, and the taps carry no DC. A short precharge from replicas of the diodes charges the Q gates when q_en rises, so that the shared lines move by 4 mV at most.
     - Covered now: ``iq`` reads iq_gain_error, iq_phase_error and image_rejection at every corner and over ten fixed-seed mismatch samples at tt (rows iq_gain_error_mismatch, iq_phase_error_mismatch and image_rejection_mismatch, with their stretch rows).
   * - P2-3
     - Mode segments and a Q split in ``chain`` and whole-channel I/Q samples would take CI to about 40 minutes.
     - medium
     - Short benches: the mode steps in ``chain`` and the I/Q rows in ``iq``, each one transient from reset at the searched code, and the mode fits in ``model_modes``. The q_en-low tuning is read from the AC sweep of the ``detector`` bench and runs no transient of its own. The procedure sends a frame every 190 ns, reading each code before the next frame is applied, which shortens ``detector`` and ``chain`` by a fifth with the same settling before each reading.
     - Not met in full: the clean-clone ``.ci/run`` with the Q channel took 45.9 minutes at commit 2edd30f, 113 minutes at commit 39f805a on a host where the same runs took about twice as long, and 84 minutes at commit eddd826 on that host after every deck was factored with KLU (see the README's results and the design notes), over the 30 minutes that CI aims at.
   * - P2-4
     - The phase row's sign convention decides between a pass and a reading 180 deg off.
     - medium
     - Fixed. iq_phase_error = abs(phase(Q) - phase(I) - 90 deg), wrapped to 0 to 180 deg, for the tone at 2360 MHz above the LO with the Q LO lagging by 90 deg.
     - Covered now: the known-answer cases ``tests/cases/measure/iq_*.sp`` (a leading pair reads 0 deg, a lagging pair 180 deg, a gain ratio of 0.9 its 25.6 dB of image rejection) and the planted fault ``tests/faults/q_lo_swapped.patch``, which ``iq_phase_error`` catches at every corner.
