Design review
=============

The plan was reviewed before any circuit was drawn, from the requirements and the plan alone.
The review worked concrete cases through it and kept only the faults that a case could show.
A second review of the plan and the specification added four cases (S1 to S4), which were then
checked against the first circuit with the shortest simulation that shows each one.

The table keeps each finding with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A shunt changes RL but not the load capacitance, so a DC null leaves jx/(1+jx)^2 of the
       correction at the 20 MHz beat (about -16 dB), and a long rhigh unit adds its own pole.
       The +22 dBm draw would stop near +32 to +38 dBm.
     - high
     - Units are short rhigh strips (48 kOhm, 14.5 um) across the upper part of a tapped load.
       The first circuit also switched a MIM step with each shunt to hold RL C. C3 below showed
       that the imbalance is mostly the loads' own resistance mismatch, which moves R alone, so
       the steps were removed and the shunt now moves R alone too.
     - ``trim`` bench, own row ``trim_beat`` (the trim step against a load-resistance skew at
       20 MHz, at most 10 %, every corner); ``calibration`` two-tone runs at the found code. The
       model takes the trim step and a load skew at 20 MHz from ``.ac`` runs of the extracted
       mixer at each corner (``model/coefficients.py``).
   * - R2
     - At 22 dB of gain the +38 dBm shift is 11 uV, under the sum of quantisation, vote and
       front-end noise, so calibration would end near +34 to +37 dBm.
     - high
     - Calibration mode: cal_en takes the LNA tank shunt out (about +10 dB) and switches
       43 pF per output in at the mixers (pole near 10 MHz) to keep the 40 MHz blocker tone
       inside the swing.
     - ``sparam`` prints the gain in both modes; ``sense`` runs the mixers in calibration
       mode. The ``calibration`` bench at every corner, with its sense noise from .noise runs in
       calibration mode and the swing of the blocker tone at the mixer outputs
       (``model/sensechain.py``, doc/notes/sense-noise.md).
   * - R3
     - Fewer votes on early bits, no settling after a code change or before az, and
       12 x 16 x 240 = 46,080 cycles.
     - high
     - Equal N for every bit, waits of 12 sense time constants after a code change, settling
       before az and before the latch, counts for the slowest corner.
     - ``logic`` bench (every wait, every kept bit against the majority of its votes, I then
       Q, frozen codes, row ``logic_bench``); ``calibration`` (row ``cal_cycles``, every corner);
       doc/notes/calctrl-timing.md.
   * - R4
     - rhigh and rppd don't track, so the trim range shrinks to 0.75 of typical at ss_cold
       wcs, under the worst draw's imbalance.
     - high
     - Range of about 4.4 % of RL at typical.
     - ``trim`` bench, own row ``trim_range`` (at least 3.3 % at every corner). ``calibration`` at
       ss_cold runs in CI. The model carries the compression of the steps by the shunt law
       dR = upper^2 / (upper + unit / n), fitted at each corner (``model/sapiq.va``).
   * - R5
     - rppd rises to 447 ohm at ss_hot wcs for a 400 ohm load, and the mixer stack needs
       1.086 V at 1.08 V.
     - medium
     - Load at most 370 ohm at typical. C3 later cut it to 266 ohm to keep the switches out of
       triode, and the trim bench reads 277 ohm at tt and 301 ohm at ss_hot (schematic, CI run
       of commit 4aeb25e).
     - ``rx`` and ``twotone`` at ss_hot; the crossing runs (``make crossings`` through
       ``signoff/crossings/crossings.toml``, outside CI), whose results are in
       ``doc/crossings.md``.
   * - R6
     - Applying the model's frozen code to the transistors leaves the model's IM2 error in the
       lift (14.5 dB at 1.5 dB of model error).
     - high
     - The transistors are calibrated by their own trim search, decided by calctrl's rule.
     - ``calibration``.
   * - R7
     - "Worst draw" was undefined, and a floor-limited uncalibrated IIP2 makes the lift a
       bound.
     - high
     - Two draws: the largest-imbalance draw and the least-calibrated draw. A floor-limited
       uncalibrated term gives no lift and fails the run.
     - ``calibration``: at every corner the model's lowest uncalibrated draw on transistors, and at
       ss_hot the model's least-calibrated draw as well (V7).
   * - R8
     - The CPU budget left out the coefficient runs (430 to 840 CPU minutes).
     - medium
     - Coefficients from short runs of the mixer alone, one per device class. The first
       circuit times one whole-circuit transient and one coefficient run.
     - ``doc/cpu-time.md``; CI wall time.
   * - R9
     - A configuration of kind models runs no DRC or LVS, so the drawn mixer would never be
       checked.
     - medium
     - ``signoff/mixer.toml`` of kind analog with its own locked limits, added with the
       layout.
     - ``signoff run signoff/mixer.toml`` in CI: DRC, LVS, pex, the gain row at every corner
       and the planted missing_output_via.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No bench runs the transistor sense path, and the meanings of cmp and of trim bit 5 are
       not defined. With opposite meanings in the analog and the logic, every magnitude bit
       adds imbalance and a +22 dBm draw falls to about +14 dBm; a dead preamp passes too.
     - high
     - Both polarities are defined: cmp = 1 when (bb_p - bb_n) rose after az was released,
       and trim bit 5 = 1 shunts the n load. A transistor bench runs both mixers, the sense
       path and the latch, and decides shifts of both signs for I and Q at code zero and at
       code +-24.
     - ``sense`` bench, own row ``sense_chain`` (no wrong decision, every corner).
   * - S2
     - The blocker moves both mixer outputs by about 26 mV after az. With the mixer's DC
       stored behind the first stage, a 0.5 % gain change leaves 60 uV.
     - medium
     - Series capacitors at the preamp input hold the mixer's DC and are reset by az to the
       stage's own level, so no gain stage stores it.
     - ``sensepath`` bench (26 mV common-mode step with the shift), own row
       ``sense_decisions``. The model carries the residual per volt of common mode and the
       mixers' common-mode step, both from transistor runs at each corner
       (doc/notes/sense-noise.md).
   * - S3
     - .noise with the LO stopped leaves out the LNA noise that the mixer converts, so the
       sense noise and N come out too low.
     - medium
     - The model's sense noise takes the LNA output noise near 2.44 GHz from .noise in
       calibration mode, applies the conversion gain, counts both sidebands, adds the mixer's
       and the preamp's baseband noise, and is printed as an estimate.
     - ``calibration`` (``model/sensechain.py``); doc/notes/sense-noise.md.
   * - S4
     - Output offset storage after 60 dB saturates on the mixer's own DC (12 mV times 1000),
       so the last bits are decided by latch offset.
     - high
     - The input capacitors hold the mixer DC, and every stage of about 20 dB stores its own
       offset on the next coupling capacitor. The preamp is checked at +-25 mV of input DC.
     - ``sensepath`` (+-25 mV), ``sense`` (about +-14 mV at code +-24).

Review of the first circuit
---------------------------

The first circuit on transistors was reviewed against its CI run. Four repairs came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``.ci/run`` took 45 minutes on a clean clone, over the 30-minute aim, and the worst bench
       took about 264 of its 370 CPU minutes with decision runs of 225 ns.
     - medium
     - Each decision takes a blocker-off run and two blocker-on runs whose blockers start half a
       period apart. Their mean cancels the blocker's onset tail and a DC term of about 20 uV
       that is odd in the blocker, so the window moves from 200 to 225 ns to 75 to 100 ns. The
       uncalibrated two-tone record runs beside the search. A reduced deck (LNA, one mixer with
       its sense path and latch, the other mixer as load) was timed against the whole front-end
       over the same 125 ns and took as long (273 s against 264 s, same load), because the LO
       edges set the step, so the whole front-end stays and both searches share each run.
     - ``doc/cpu-time.md``; CI wall time, recorded at each landing. The CI run of commit 24b2493
       took 74 minutes, because the extracted mixer's configuration ran first and alone and the
       two-tone records grew (C2). The two configurations now run side by side, and the CI run
       of commit 4aeb25e took 57 minutes, still over the aim. The CI run of commit d271f31, with
       the extracted mixer in both configurations, took 63 minutes 43 seconds, and the worst
       bench took 52 to 55 minutes a corner while it shared the cores, so this repair is still
       open on time (E5).
   * - C2
     - The two-tone floor capped every IIP2 near +46 dBm, so the lift and the stretch row could
       not be shown. The floor was also read over the whole band, while settling and step
       errors pile up next to DC, where IM2 lies, so the true ceiling there was near +32 dBm.
     - high
     - The record runs with a 2 ps maximum step, the drift left by settling is taken out before
       the FFT, and IM2 and IM3 are held to the worse of the whole-band and the 5 to 100 MHz
       floor (doc/notes/twotone-floor.md). The floor next to DC leaves out every product of the
       circuit's own up to fifth order, which filled a third of those bins. The record first
       ran from 200 to 400 ns, and since the decks start at the switching average (E5) it runs
       from 100 to 300 ns. In the CI run of commit 26417c4 (extracted mixers) that gives a
       ceiling of +58.4 dBm or more at tt, ss_hot and ff_cold and +52.3 dBm at ss_cold, under
       the +56 dBm target, and ``signoff/pending`` lists it (iip2_ceiling). Tones at -37 dBm
       lifted the ss_cold ceiling only to +53.5 dBm (outside CI), so they stay at -40 dBm.
     - ``twotone`` (``compression`` row, at most 1 dB at 10 dB over the tones); the two-tone
       runs of ``calibration``; tests of spectrum.py.
   * - C3
     - At ss_cold the worst bench moved the nearly balanced Q channel from code 0 to +2 and from
       +42.8 to +38.8 dBm, under the +41 dBm design target.
     - high
     - Three causes were found and fixed. The MIM steps held RL C while the imbalance is mostly
       the loads' own R mismatch, so the trim missed a load skew by 13 % at the beat, and a
       single blocker-on run carried about 20 uV of odd-order DC, four codes at ss_cold
       (doc/notes/dc-and-beat-null.md). The steps are gone and the decisions are paired. The
       third cause was the switches' headroom at 1.08 V (doc/notes/trim-dc-step.md). With 0.24 V
       across a switch that is on, the output's DC level steered the blocker's IM2, and the
       trim's own DC step outweighed its conversion of the common-mode IM2 current, in
       receive mode by 1.6 times at ss_cold, so a code moved the receive-mode shift the wrong
       way. The loads are now 266 ohm instead of 355 ohm, which cuts that ratio to about 0.2.
       In the CI run of commit 4aeb25e (schematic, draw 21, I imbalance -1.58 %) the worse
       channel calibrated to +44.3 dBm at tt (lift 16.7 dB), +46.9 at ss_hot, +51.5 at ss_cold
       and +46.6 at ff_cold.
     - ``trim`` (``trim_beat`` now against a load skew); ``calibration`` at every corner.
   * - C4
     - No bench showed the stability of the preamp's auto-zero loops.
     - medium
     - A bench breaks each stage's loop inside the cell (an injection between the az switches
       and the gates) and prints the least phase margin. No block is self-biased, so no start-up
       row applies.
     - ``stability`` bench, own row ``stability`` (at least 60 degrees, every corner).

Review of the drawn mixer
-------------------------

The drawn mixer was reviewed once ``signoff/sapiq.toml`` was to simulate it in place of the
schematic. Two faults came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Magic's netlist ran the whole front-end about four times slower than the schematic
       (111 s against 26 s for 40 ns at tt), which would have taken the sapiq configuration
       far past two hours of CI. Every rppd and rhigh body was a node of its own, held only by
       its coupling capacitors and 1e15 ohm to ground (doc/notes/pex-body-nodes.md).
     - high
     - ``make pex`` removes the body nodes (74 on that layout, 88 on the layout of commit ec27de4) by the Schur complement of the capacitance matrix
       (``layout/pex.py``), and both configurations simulate that netlist. It runs in 29 s, and
       the trim search at tt gave the same blocker shifts as with Magic's netlist to within
       1 uV. The redrawn mixer then made the 2 ps two-tone records 1.7 times slower than the
       schematic, through one instance per finger and unit, and the twotone bench passed its
       time-out in the CI run of commit 69964f3. Units that are exactly alike are now joined
       with m, which brings a 30 ns slice from 83 s to 53 s (schematic 49 s) with the same
       output to seven digits.
     - ``pex``, ``lvs`` and ``drc`` of ``signoff/mixer.toml``; tests/test_pex.py.
   * - D2
     - The layout coupled each LO line to one transconductor gate (g1 to lgp 2.64 fF, g2 to
       lgn 2.71 fF). The blocker then moved the LO's self-mixing DC, which the search took for
       IM2, so at tt it trimmed the nearly balanced Q channel from +38.6 to +27.2 dBm. Taking
       those 8 fF out of the netlist brought the shifts back to the schematic's
       (doc/notes/layout-lo-rf-coupling.md).
     - high
     - The core is drawn as its own image under the exchange of the two transconductors and
       the two outputs, with the RF and LO nets shielded from each other. The largest RF-to-LO
       capacitance became 0.017 fF and the largest mirror difference at the core nets 0.054 fF
       (layout of commit d271f31), and 0.019 and 0.042 fF on the redrawn layout of commit
       ec27de4.
     - tests/test_layout_symmetry.py (both under 0.1 fF); ``calibration`` on the extracted mixer at
       every corner.

Review of the drawn mixer's CI run
----------------------------------

The CI run of commit 8ec1a8a (``signoff/mixer.toml`` SIGNOFF PASS, every transistor row of
``signoff/sapiq.toml`` met at every corner) was reviewed against the layout, the CI time and the
runs outside CI. Capacitances are from ``make pex`` on each layout, outside CI
(doc/notes/mixer-layout.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The switches had cs on their two outer, unshared stripes, which put 21.8 um2 of
       diffusion and about 80 um2 of metal on each common-source node (29.6 fF of wiring), and
       the gate line ran 0.35 um from the cs band (3.6 fF to g1 or g2).
     - medium
     - cs on the shared middle stripe, one strap at each end of a row, the gate line 1.2 um
       away. Each node now carries 12.2 um2 of diffusion and 21.9 fF of wiring, 1.31 fF of it
       to the gate (layout of commit ec27de4).
     - ``pex`` and ``lvs`` of ``signoff/mixer.toml``; tests/test_layout_symmetry.py.
   * - E2
     - Each load part was one rppd strip, the p and n loads 15 um apart with no dummies, and the
       vsw bus crossed a body, while the loads' own mismatch is what the trim corrects most
       (C3).
     - high
     - Each part is four 1 um units, common-centroid between p and n in two rows with end
       dummies and no metal over a body. Both trim arrays share one row, in which bits 1 to 4
       of p and n share a centroid. Bit 0 is one unit a side and cannot.
     - ``lvs`` of ``signoff/mixer.toml``; ``trim`` (``trim_range``, ``trim_beat``) and
       ``calibration`` at every corner; tests/test_draws.py.
   * - E3
     - The two switches on lgp (xm3, xm6) sit 16.2 um apart in y, as do xm4 and xm5.
     - low
     - Kept. The offset-setting duty term pairs the two switches of one row, which share a
       centroid, so a linear gradient adds nothing to it. The y gradient differs between the
       rows, which is the rf exchange of the symmetry report and leaves the outputs in place.
     - tests/test_layout_symmetry.py (core nets under 0.1 fF under the out and both
       exchanges); doc/notes/mixer-layout.md.
   * - E4
     - No substrate ties around the switch rows and the transconductor, and no check of the
       supply and output paths against the kit's current densities.
     - medium
     - A ptap ring around both switch rows and the transconductor, and a table of every path
       against the Process Specification's limits.
     - ``drc`` of ``signoff/mixer.toml``; doc/notes/mixer-layout.md.
   * - E5
     - CI needed about 405 CPU minutes (user and system time, 52 minutes 42 seconds on 8
       cores) against 240. Every transient spent 100 to 200 ns settling from its start.
     - medium
     - Each deck starts its mixer gates at the switching average (``benches/start.sp``,
       doc/notes/startup.md), so the two-tone records start at 100 ns instead of 200 ns and
       rx at 50 ns instead of 100 ns. The decision runs of the worst bench, which cost most,
       are held by the blocker's onset, and no cut of them kept their shifts
       (doc/cpu-time.md).
     - ``.ci/run`` prints its CPU time; doc/cpu-time.md. The CI run of commit 26417c4 took
       350.4 CPU minutes (46 minutes 59 seconds), still over the budget, and
       ``signoff/pending`` lists it (cpu_budget).
   * - E6
     - benches/crossings.py wrote signoff's corner header and judged figures against the rows
       itself.
     - medium
     - The crossings are corners of ``signoff/crossings/crossings.toml``, run by ``make
       crossings`` through ``signoff sim``. On commit 1440f65 every row was met at all six.
     - doc/crossings.md.

Review of the revised model, worst-draw and CPU plan
----------------------------------------------------

The plan's sections on the sequence, the model, the worst draws and the CPU budget were revised
and reviewed again, by reading and arithmetic, before the model was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The lift was to come from another draw than the calibrated figure. A draw of little
       imbalance can be the least calibrated and lift only about 6 dB.
     - high
     - The worst draw is the model's lowest uncalibrated draw, for iip2_cal_dbm, lift_db and
       model_error_db at every corner. At tt the model's least-calibrated draw runs as well,
       iip2_cal_dbm is the lower of the two, and its lift is printed as
       lift_least_calibrated_db.
     - ``calibration`` (``benches/calibrate.py``).
   * - M2
     - With the measured waits, twelve decisions of seven votes take about 43,000 cycles, and
       both levels of a comparison carry noise.
     - high
     - A decision ends as soon as one side holds four votes. The sense noise is counted in
       both levels (one noise sample at az falling, one at the latch).
     - ``calibration`` (row ``cal_cycles``); ``logic`` (a decision that goes on after its majority
       fails); doc/notes/calctrl-timing.md.
   * - M3
     - The worst bench's CPU line was out of reach: the decision window is held by the
       blocker's onset.
     - high
     - The decision runs were timed and five cuts were tried, none of which kept the shifts
       within a tenth of a code (doc/cpu-time.md).
     - doc/cpu-time.md; CI's CPU time, with ``cpu_budget`` in ``signoff/pending``.
   * - M4
     - The model's CPU lines did not add up.
     - high
     - A coefficient set and a deck of draws were timed before the benches were fixed. The
       transconductors' share of the shift was measured once and left out by symmetry, which
       took two of six mixers out of each coefficient run.
     - doc/cpu-time.md; CI's CPU time.
   * - M5
     - With the model's noise off every vote agrees, so a controller that counts a vote against
       the wrong side passes.
     - high
     - Each draw's noise is a seeded record (``model/noise.py``). The logic bench takes its
       coefficients and draws from tests/cases/logic.toml, where each mixer has decisions
       that go to a seventh vote, and checks every kept bit against the votes it saw. The
       planted ``vote_wrong_sign`` fault is caught by it.
     - ``logic`` (row ``logic_bench``, fault ``vote_wrong_sign``); tests/test_logic.py.

Review of commit 5980926
------------------------

The model, calctrl and the worst draws on transistors were reviewed against the CI run of commit
29127ed. The rows below are the findings taken up with the calibration bench. The review's other
findings (the DC null against the IIP2 peak, the noise a comparison at the hot corners and the
resolution of the decision runs) are open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The transistor search decided each bit on the shift against the draw's sense offset
       alone, while calctrl on the model votes on the shift plus about 39 uV of noise a
       comparison at tt. The transistor lift and calibrated IIP2 described a chip without
       sense noise.
     - high
     - Each transistor decision is calctrl's: up to seven comparisons with the early end, each
       the measured shift plus the draw's offset and its own seeded noise record at the
       instants of calctrl's schedule (``model/schedule.py``, ``noise.Comparisons``). The bench
       prints each mixer's model code, transistor code and comparisons.
     - ``calibration`` at every corner; tests/test_search.py, tests/test_schedule.py (the
       schedule against calctrl's events in a model run).
   * - V4
     - The model's IIP3 held the mixer's compression alone, -5.7 dBm at tt against -11.2 dBm
       from the twotone bench.
     - medium
     - The third-order coefficient comes from a two-tone run of the whole front-end (LNA and
       mixers) at the corner, so the model's IIP3 is the front-end's (doc/notes/model-iip3.md).
     - ``calibration`` (model_iip3_dbm) beside ``twotone`` at every corner, in the README's
       results table.
   * - V5
     - The model and worst benches each made the same coefficient set, sense-chain runs and
       model draws at every corner, about 41 CPU minutes of the CI run of commit 29127ed.
     - medium
     - One ``calibration`` bench makes them once a corner, calibrates draws 1 to 200 on the
       model and then runs the worst draws on transistors. The ``coefficient`` bench, which had
       no row, was removed with its deck.
     - CI's CPU time (doc/cpu-time.md).
   * - V6
     - On a fresh machine whose python3 is the distribution's (3.13, PEP 668), ``make test``
       stopped with externally-managed-environment before any bench.
     - high
     - ``make setup`` installs requirements.txt into a virtual environment in build/venv, and
       every Python step of the Makefile, the benches' post commands and the command benches
       run with it.
     - ``.ci/run`` on a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME.
   * - V7
     - The model's least-calibrated draw ran on transistors at tt, with 3.3 dB of model margin,
       while ss_hot had 1.4 dB.
     - medium
     - It runs at ss_hot beside the worst draw, worst_iip2_cal_dbm there is the lower of the
       two, and its lift is printed as least_lift_db.
     - ``calibration`` at ss_hot.
   * - V9
     - On transistors the calibration-mode DC null and the receive-mode IIP2 peak of draw 100
       lie apart: +10.20 and +11.08 at tt (I, Q at -7), while the model put both near +12.2.
       The model's shift is 40 to 44 uV lower than the transistors' at every code, with the
       same slope of about 20 uV a code.
     - high
     - Open. The model now gives its null and peak as fractional codes (outputs null_i,
       null_q, peak_fine_i, peak_fine_q), and the calibration bench prints both beside the
       transistors' (null from the search's shifts, peak from the IM2 phasors of its two
       records) and the errors in codes (worst_null_error_codes, worst_peak_error_codes). On
       the CI run of commit 6e33823, replayed offline, the null errors reach 2.95 codes and the
       peak errors 1.71 codes (doc/notes/model-null.md). A receive-mode beat coefficient for
       each mechanism was tried at tt and moved the I peak the wrong way (doc/notes/model-null.md),
       so it is off.
     - ``make iip2-code`` (doc/notes/iip2-code.md, doc/iip2-code.png);
       ``signoff/study/model-null.toml``; ``calibration`` at every corner.
   * - V10
     - The decision runs' shifts near a null are not resolved at the bench's settings
       (gear, reltol 1e-4, 10 ps). At tt, draw 100 at I +10 and Q -7, they lie 10.2 uV
       (0.41 code) and 20.0 uV (1.02 codes) from reltol 1e-6, and Q's sign differs. Reltol
       1e-5 with a 5 ps maximum step comes within 0.05 code at about 1.5 times the CPU. At
       ss_hot (I +10, Q -5) the I shift is 9.2 uV (1.05 codes) off and its sign flips, and
       the same remedy holds both mixers within 0.05 code at 1.8 times the CPU.
     - high
     - The three runs of a measurement now step on one fixed 5 ps grid (trap, trtol 1e9), so
       their truncation errors cancel in the shift. At tt and ss_hot the shifts lie within
       0.064 code of gear at reltol 1e-6, at the old CPU. The bench measures the decision
       nearest its threshold of each mixer again on the 2.5 ps grid, prints the change as the
       decisions' resolution, and lists every decision closer to its threshold than that as
       unresolved (doc/notes/decision-resolution.md). In the CI run of commit 07b7374 that
       check printed 0.023, 0.066, 0.315 and 0.063 code at tt, ss_hot, ss_cold and ff_cold, so
       ss_cold is still open (signoff/pending, decision_resolution).
     - ``signoff/study/decision-resolution.toml`` at tt and ss_hot; ``calibration`` at every
       corner.
   * - V11
     - The frozen code lies within one code of the model's IIP2 peak on 56 % of draws at
       ss_hot and 68.5 % at ss_cold, against 95 %, because a code moves the shift by only
       8.8 uV at ss_hot against about 39 uV of noise a comparison.
     - medium
     - The unshunted tank peaked near 2.28 GHz at the slow corners, 3 dB down the skirt at the
       2.48 GHz blocker. In calibration mode a switch now takes 117 fF out of the tank (on in
       receive mode, so the tank is as before), which moves its peak onto the blocker at the slow
       corners and above it at the fast ones, and the bias cell adds 11 % to the LNA current.
       The shift a code rose 2.35 times at ss_hot and 2.43 times at ss_cold, the swing is 69 and
       89 mV there and 79 mV at ff_hot_low_bcs, and receive gain, S11, NF and supply current
       moved by no more than 0.03 dB or 0.01 % at tt. On the model, before the rounding step
       (V12), the share near the peak became 88 % at ss_hot and 94 % at ss_cold, and with it
       100, 95.0, 100 and 99.5 % at tt, ss_hot, ss_cold and ff_cold in the CI run of commit
       07b7374 (doc/notes/cal-gain.md).
     - ``calibration`` (model_near_peak_pct) at every corner.
   * - V12
     - calctrl kept a trial bit while the decision still equalled the sign, so without noise the
       search froze up to one code short of the DC null, 0.45 code on average at every corner
       (model, draws 1 to 200, study signoff/study/last-code.toml on the CI run of commit
       6e33823). At tt this floor cost about as much of the share near the peak as the noise.
     - medium
     - After bit 0, three comparisons at its trial code and three at the other of m and m + 1
       are pooled, and m + 1 is frozen when four or more agree with the sign, so the sense noise
       dithers the choice of the nearer code. WAIT_CODE falls from 500 to 260 cycles (az stays
       high 25 us after a code change, as the sense path needs), which pays for the step. Both
       codes were already measured by the search, so the search on transistors takes no extra
       shift measurement. On the model at tt the share near the peak rose from 90.5 to 96.0 %
       and the most cycles are 35,833 (doc/notes/last-code.md, doc/notes/calctrl-timing.md).
       A threshold moved by half a code was ruled out, because the preamp auto-zeroes any
       static offset and half a code is 4.4 to 17 uV over the corners.
     - ``logic`` (the step's comparisons, code wait and frozen code); ``calibration``
       (model_near_peak_pct, model_cal_cycles_max) at every corner.
   * - V13
     - With the blocker started at 0 or 180 degrees, shifts of 1.25 codes were decided wrongly
       at tt and ff_cold.
     - high
     - Stage 5's output capacitors go to vss, so the latch's kickback no longer opens the az
       switches.
     - ``calibration``, row ``sense_onset``, every corner.
