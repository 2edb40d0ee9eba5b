Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was worked as a concrete failing case and
the plan was changed where the table says so. The last column names the run that covers the finding. A run that is
not built yet is listed in ``signoff/pending`` and stays open there.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ch across the OTA in p2 and no DC path to the OTA input N: the held output is the same for x1 = +0.1 V and
       -0.1 V, x2 ramps until the second OTA clips, and the dc error exceeds 0.75 FS.
     - serious
     - Ccds stays between X and N. Ch goes from the output to N in p1 and to vcmi in p2, X is tied to vcmi in p1,
       and Cf1 is isolated in p1. Ch and X leave their levels on p1e together, so X and N both float before the
       input gates open.
     - settle bench: ``hold_slope_error_pct`` (held p1 output against the p2 output, at most 1%) and
       ``cds_residual_ratio`` (residual at X against the OTA's own input error, at most 0.2), rows hold_slope and
       cds_residual at every corner; the dc runs, which start with N at 0 V, and the dc_start bench, which
       starts with N at vdd (open: its runs stop, see signoff/pending).
   * - R2
     - Settling budgeted with a feedback factor of 0.3 into 2 pF at nominal current only; at 0.7 times the current
       with slow_cold passives the first integrator needs 1.7 to 2.2 us.
     - serious
     - Both phases are budgeted from the phase table and closed at 0.7 times the current at slow_cold and slow_hot,
       with switch resistance, at 1.3 us. OTA1 may take up to 9 uA.
     - settle row at all four corners in CI; bias at 0.7 and 1.3 times in the crossing runs (pending).
   * - R3
     - Phase margin measured in p2 only, where the p1 network has the higher feedback factor and lighter load: about
       43 deg in p1 for 60 deg in p2 on OTA2.
     - serious
     - The ota1 and ota2 benches break the loop in both phase networks and print each margin, differential and
       common-mode.
     - ota1 and ota2 rows at every corner, each printing ``phase_margin_deg`` and ``cm_phase_margin_deg`` for p1 and p2.
   * - R4
     - ``dc_gain_db`` read as the loop gain A beta: an OTA with A = 40 dB reads 29.5 dB at beta = 0.3.
     - serious
     - ``dc_gain_db`` is the OTA's own v(out)/v(in) at 10 Hz from the same run.
     - unit test of the measurement on a linear macromodel with A = 40 dB and beta = 0.3.
   * - R5
     - No corner combined low supply with heat, where the folded cascode's upward swing is 0.171 V a side and its gain
       about 6 dB lower.
     - serious
     - slow_hot (ss, 1.08 V, 85 C, wcs passives) in the locked corners; crossing runs from an unlocked configuration.
     - every row at slow_hot in CI; crossing runs (pending).
   * - R6
     - A 22-bit decimator output wraps: 382 or more ones in a row read -2^21.
     - serious
     - 23-bit two's complement output.
     - decimator bench, whose all-ones and all-zeros windows must read +2^21 and -2^21 (row decimator).
   * - R7
     - A ``.tran`` without a maximum step takes over a million points and 17 to 42 minutes a run.
     - serious
     - Every long ``.tran`` has an explicit maximum step of 40 ns or less; the tt dc run was timed and its CPU time,
       accepted points and iterations recorded.
     - the timing note in doc/notes (dc run time); the 4-minute limit is not met and is a pending row.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - m1
     - At slow_cold VTN + abs(VTP) is about 1.15 V, so a transmission gate has a dead band near mid-rail.
     - minor
     - Mid-rail switches use L = 0.5 um gates (lower threshold in this kit). Switches near vcmi and vrefn are NMOS
       alone, at vrefp PMOS alone. Cf1's switch sits on the X side, near vcmi.
     - settle row at slow_cold.
   * - m2
     - The StrongARM latch with inputs near 0.6 V at slow_cold may be slow.
     - minor
     - It must decide 1 mV within the gap.
     - quantizer bench at every corner: rows quantizer_timing (the latch decides before p2 rises, 1 mV latch
       inputs included) and quantizer_decisions (sign and weight cases). quantizer_decisions is a listed miss at
       tt (see signoff/pending).
   * - m3
     - The power lines added to 15.6 uW, not 15 uW.
     - minor
     - Fixed in the plan.
     - power row.
   * - m4
     - The ideal loop leaves the 256-cycle mean off by up to 0.016 FS.
     - minor
     - The model prints this floor beside the dc row.
     - agreement bench, which prints ideal_error_fs for the dc run's window and start.
   * - m5
     - Copies made with m share one mismatch draw.
     - minor
     - Matched devices are separate instances; no m on the project's own subcircuits.
     - dc_mismatch and startup_mismatch rows.
   * - m6
     - At fast_hot the noise is about 24 uV and the SNDR about 77.3 dB.
     - minor
     - Fixed in the plan.
     - model bench, row sndr at fast_hot.
   * - m7
     - OTA2's finite gain leaks the second integrator and raises in-band quantization noise.
     - minor
     - The model takes OTA2's gain curve too.
     - model bench, from the second integrator's walk (model/decks/integrator2_walk.sp).
   * - m8
     - The 30% bias range holds only for a weak-inversion beta multiplier on rppd.
     - minor
     - The bias block is a weak-inversion beta multiplier on rppd.
     - startup bench at every corner.
   * - m9
     - ``startup.error_pct`` could pass a bias that never starts.
     - minor
     - The deck prints 100 when the final current is under half the designed one.
     - startup row, and the planted start-up fault.
   * - m10
     - ``dc.error_fs`` was signed.
     - minor
     - It is the absolute difference.
     - unit tests of the bitstream measurement.
   * - m11
     - vcmi had no source.
     - minor
     - A port of the bias block.
     - every bench that holds the bias block.
   * - m12
     - Complements such as p2b in the quantizer had no port.
     - minor
     - Made inside the block that needs them.
     - netlists of int1_net and the quantizer.

Second review
-------------

A second reading of the plan found three more cases. None was simulated at the time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No row checked that the CDS works on transistors. An int1_net built as a plain integrator would still pass the
       dc, settling and stability rows, and the model would still apply the CDS equations.
     - serious
     - The settle bench prints the hold slope error and the residual ratio, held by project rows at every corner.
       The model must take both measured values, not assume them.
     - rows hold_slope and cds_residual; the model bench takes the hold slope, the hold's share of the last step and
       its offset from its own walk and charge run of the first integrator, and the CDS gain from the walk.
   * - S2
     - The agreement row depends on the loop's starting state: from x2 = +1.25 mV and -1.25 mV the ideal loop settles
       into two 16-cycle patterns whose x1 RMS differ by 14 to 17%.
     - serious
     - The model must start from the x1 and x2 of the transistor run after its 32 settling cycles and compare over the
       same 256 cycles. The dc deck writes x1 at every cycle for this.
     - agreement row, whose bench starts the model from the x1 and x2 of its own dc run.
   * - S3
     - Drawing ota, cmfb and int1_net as separate leaves leaves the wires between them unchecked; 6 fF of p2 coupling
       onto one side of N shifts X by about 7 mV, the whole offset allowance.
     - serious
     - integrator1 is to be drawn as one cell that places and routes the three leaves, with DRC, LVS and extraction on
       that cell, and its netlist used in the settle, ota1 and dc benches.
     - layout (pending).

Review of the first landing
---------------------------

The first landing, the whole modulator on the schematic, was read in the same way, and its dc runs were repeated on
copies of the run folders.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Six of eight dc runs and six of eight mismatch runs stopped with 'timestep too small'. With ideal phases in
       place of the clock generator the runs went through, and the clock generator alone with its loads stopped at
       slow_hot after 562 cycles. The first NaN came at the RC nodes of its gap delay.
     - serious
     - The clock generator is one delay line of slow stages on the buffered clock, tapped through taper stages into
       NOR and NAND gates, with no RC node and no cross-coupled gates (66 instances). The latch tail is long and
       carries a MIM unit, since its node overshot the rail in the first Newton iterate of a pc edge, and the dc
       deck ramps the supply up. Stops remain in some whole-loop runs (doc/notes, whole-loop stops at the latch
       tail).
     - row clock_cycles (the clock generator alone, 1000 cycles at every corner); the dc, dc_mismatch and dc_start
       runs in CI, whose stops are pending.
   * - L2
     - The CPU went to copies of devices: 334 PSP instances, 108 of them in the clock generator and 53 in the bias
       block, and 979 s of CPU for the tt dc run.
     - serious
     - Parallel units of the bias block are one instance of the summed width and its series rppd units one
       resistor, with the unit count in the comment. The clock generator has 66 instances and the quantizer 63.
     - the CPU of each whole-loop run in doc/notes (dc run time), and the ota1, ota2, settle and startup figures
       before and after (doc/notes, bias with merged units).
   * - L3
     - The start-up was a one-shot. After a supply dip to 0.3 V the core could rest at zero current.
     - serious
     - A weak, always-on sink pulls the start-up node down whenever the core current is near zero, and a copy of the
       core current pulls it up. The worked case did not fail in simulation with the old start-up either, since its
       node followed the supply down through the pull-up device (doc/notes, bias with merged units).
     - row startup_dip at every corner; the planted start-up fault still fails the startup row.
   * - L4
     - A flat extracted integrator1 joins the nets at which the ota1 bench breaks its loops.
     - serious
     - integrator1 brings the OTA outputs (ota_outp, ota_outn) and the OTA's cmc out as pins of their own, apart from
       the network's outputs and the CMFB's cmfb_cmc, and the level above straps them.
     - the ota1 rows at every corner on the extracted integrator1, in CI.
   * - l1
     - The tests of the bitstream measurement pass when it reads the wrong edge of p2, because the test holds dout for
       the whole cycle.
     - minor
     - A test whose latch decides 1 ns before p2 rises, with a bit pattern whose mean changes when the previous
       cycle's bit is read. The test also shows that a read before p2 rises gives the other mean.
     - unit test of the bitstream measurement (late decision).
   * - l2
     - The tests pass when the best of several unity crossings is taken for the worst.
     - minor
     - A loop gain that falls through unity twice, with margins of about 31 and 58 deg in both orders.
     - unit test of the phase margin (two crossings).

Review of the second landing and of the first long-run options
----------------------------------------------------------------

The second landing was read again as a design review, with its dc runs repeated on copies of their run folders, and
so was a change of the long runs' options (chgtol 1e-16) that did not land. The rows below are the findings that the
dc bench covers. S4, S7, S10 to S12 and s2 were worked with the step control of the long runs, and S2, s1 and s3
with the layout's matching.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The long runs decided wrongly where the circuit does not: at fast_hot +0.25 FS the decision store flipped at
       pc's fall inside one 0.5 ns step, x1 reached 196 mV RMS, and the dc row was still met.
     - serious
     - The dc bench judges every decision by value: the store must keep the StrongARM's decision at every accepted
       point to the end of p2, with the bit read there equal to it, and the decision must have the sign of the
       adder's sum outside a near-tie. The long runs hold the step small over the latch's clock (S7), and the
       CMFB's Cs = Cc brings the integrators' common mode up by half its error a cycle in the start-up.
     - rows decisions, decisions_mismatch and decisions_start in CI, met in the CI run of 0bb383f; unit tests of
       the decision check.
   * - S3
     - The agreement bench ran the dc deck a second time at every corner and input, about 3,000 s of CPU.
     - serious
     - One command bench, benches/dc.py, runs the dc deck once and prints error_fs, power_uw, wrong_decisions and
       the near-ties, and rms_error_pct with the model started from the transistors' x1 and x2 after 32 cycles.
       The mismatch samples leave the model out. The agreement bench is gone, and the locked agreement row reads
       dc.rms_error_pct.
     - rows dc, dc_mismatch, dc_start and agreement in CI; the CI run's CPU in doc/notes (CPU of a CI run).
   * - S5
     - At +-0.25 FS the ideal loop meets 18 exact ties in 288 cycles, and breaking them the other way moves RMS x1
       by 14%, so the agreement figure rested on chance.
     - serious
     - The model takes, at each corner, each integrator's charge gain and injection offset, OTA2's leak through
       the capacitances of its summing node, the adder's weights as the latch sees them and the latch's offset,
       from block simulations (model/decks), and the dc bench prints the near-ties of the transistors' run and of
       the model's with the way each went.
     - agreement row in CI; unit test of the model started from the state of the tt dc runs, a listed miss at
       both inputs while those runs make wrong decisions.
   * - S6
     - chgtol 1e-16 alone took every dc and mismatch run through but stopped dc_start at tt, -0.25 FS, at
       275.41 us, so a met row lost its figure and CI was red.
     - serious
     - The long runs keep their options (trapezoidal, reltol 1e-3, the default chgtol, 40 ns maximum step) while
       the benches change. A change of those options lands only with a whole CI run on a clean clone, dc_start
       included.
     - the CI run of this change, with dc_start (doc/notes, CPU of a CI run).
   * - S8
     - A near-tie threshold taken from the nominal quantizer bench counts each mismatch sample's own latch offset
       as a wrong decision.
     - serious
     - The quantizer bench finds the latch's offset at the adder's sum by bisection, and its mismatch samples give
       the spread. In a mismatch sample the dc bench's threshold is the resolution plus the bound of the
       latch_offset row plus four times the bound of the latch_offset_spread row; at a nominal corner it is the
       resolution plus the offset of that corner's block simulation.
     - rows latch_offset and latch_offset_spread; row decisions_mismatch.
   * - S9
     - Exempting near-ties whole, and reading the store at two instants, misses a flip at a near-tie and a store
       that drops during p2 and recovers.
     - serious
     - The hold test applies in every cycle, near-ties included, at every accepted time point. The threshold
       exempts only the sign test.
     - unit tests of the decision check: a flip in the step of pc's fall and p2's rise, a flip inside a near-tie,
       a store that drops in p2 and recovers, a near-tie decided against its sum.
   * - S4
     - The CPU of the long runs goes to the logic's edges: with chgtol 1e-16 a run took 2.25 times CI's time points,
       and 18 such runs alone would take about 14,400 s, over the whole budget.
     - serious
     - No tolerance is changed for the whole run: the step is held small only over the latch's clock edges (S7),
       about 78,000 to 81,000 points a run against about 63,000 without it. The clock generator's edges are not
       cut yet.
     - the CPU of each CI run and of each long run in doc/notes (CPU of a CI run); ci-cpu in signoff/pending
       while a whole CI run is over 12,000 s.
   * - S7
     - The wrong decisions and the stops start in the large steps over the latch's clock edges: one step of about
       0.66 ns carries pc's fall and lands the SR latch in its other state, and wild Newton iterates beyond 10 V
       come 7 to 23 ns after clk falls.
     - serious
     - A step grid over pc's rise, the decision, pc's fall and p2's rise, its windows measured at each corner
       (benches/step_grid.py); estimated wire loads on the dc bench's doutb and the clock generator's n1b and n2;
       the store, dout's driver and the reference selects as gates of 0.5 um channels, since with the loads two
       runs stopped at the kit cells' SR latch; the CMFB's Cs = Cc, since one mismatch run decided late at the
       start-up's latch input common mode of 0.20 V.
     - rows dc, dc_mismatch, decisions, decisions_mismatch, decisions_start and agreement at every corner in CI
       (met in the CI run of 0bb383f, all 18 long runs through); the tighter check's WILD counts in doc/notes
       (step control of the long runs); long-run-reference and wild-iterates in signoff/pending.
   * - S10
     - A step control that moved a stop onto tt -0.25 FS would let function_tt, power or dc_start go pending.
     - serious
     - Those rows stay met: the change lands only with a whole CI run on a clean clone in which they are met.
     - rows function_tt, power and dc_start in CI, met in the CI run of 8ae8a04.
   * - S11
     - Options proved on today's layout alone, with a finer grid standing in for a tighter tolerance.
     - serious
     - The tighter check runs all 18 long runs with the grid's spacing halved and with reltol 1e-4. On the redrawn
       layout (commit 76365fb) all 54 runs go through; the reltol 1e-4 runs part from the deck's in the start
       cycles, and one of them (slow_hot +0.25 FS) loses the decision of start cycle 1 at a latch input common mode
       of 0.25 V, recorded.
     - ``make tighter``, outside CI, in doc/notes (step control of the long runs); long-run-reference and
       start-up-decision in signoff/pending.
   * - S12
     - The grid as first measured (1 ns over 30 ns after every clk fall) cost about 42,000 points a run, and with
       clockgen_long on it too a CI run would take about 140 minutes on two cores.
     - serious
     - The grid covers only the windows that the edges need at each corner (9 to 13 breakpoints a cycle), and
       clockgen_long takes none, since it holds no latch and ran its 1000 cycles at every corner without it.
     - the CPU of the CI run of 8ae8a04 in doc/notes (CPU of a CI run): 15,118 s, over the 12,000 s. The windows
       against the edges they hold and the clock generator's delay line were measured as the third attempt
       (even a delay line at no cost would leave about 13,400 s), so ci-cpu stays open in signoff/pending with
       its best figure.
   * - s2
     - pc falls 0.14 ns after p2 rises at fast_hot, with no margin shown for the store through that edge.
     - minor
     - The quantizer bench prints pc's high time against the latch's latest decision, the time from pc's fall to
       p2e's rise and the cases whose store holds through pc's fall: p2e rises 3.3 to 4.9 ns before pc falls, the
       margin is 6.5 to 11.9 ns and the store holds in 14 of 14 cases at every corner.
     - the quantizer bench at every corner in CI; the decisions rows.
   * - S2
     - The stops were moved, not removed: a layout with guard rings and interdigitated mirrors passed DRC, LVS and
       the settle row, but moved the long runs' stops (4 of 8 dc and 4 of 8 mismatch runs), so it was taken out
       again, and the model fault was missed on its netlist.
     - serious
     - The long runs hold the step small over the latch's clock, with the store's gates and the CMFB's Cs = Cc
       (S7). The rings and the interdigitated mirrors are drawn again. On them one long run stopped as pc fell and
       p2 rose, one Newton iterate throwing the StrongARM's outputs and their kit-cell inverters to kilovolts, so
       those inverters are gates of 0.5 um channels at minimum widths (wider ones slowed the latch so that it
       decided as pc fell in a start cycle). The model fault of the OTA's cascode bias moves the model's offset,
       which the SNDR leaves out, and its SNDR on the redrawn layout is 77.87 to 80.23 dB over the corners: it
       stays a listed miss, and a second model fault, Cs2 of two units, moves the SNDR itself.
     - integrator1's DRC, LVS and settle rows, all 18 long runs with the rows dc, dc_mismatch, decisions,
       decisions_mismatch, decisions_start and agreement, and the fault int2_cs2_doubled on the sndr row, met and
       caught in the CI run of 76365fb; the listed miss in signoff/pending.
   * - s1
     - Machine paths stood in committed files: the datasheet plots' footers named an absolute run folder, and the
       note on the first cut of the drawn first integrator named three.
     - minor
     - The plots' footers name the run by its command and commit and the folder from the signoff run's spec
       folder down (tools/datasheet_plots.py), and the layout scripts take the kit from PDK_ROOT alone, with no
       default folder. The plots are redrawn from the CI run that lands the layout (76365fb).
     - unit test of the plots' footnote name.
   * - s3
     - The settle bench's operating point converged only by ngspice's fallback to a transient, which can leave a
       latch or a start-up in a wrong state.
     - minor
     - With all phases open at t = 0 no operating point converges (gmin and source stepping fail, with 1 TOhm
       ties on N and cmc as well), so both settle decks start from every node at 0 V (uic), as the long runs do,
       and say so; from zero, x1 starts the walk at cycle 0's lift, as the walk assumes (doc/notes, start of the
       settle decks).
     - rows settle, hold_slope and cds_residual in CI (signoff/suwara.toml and signoff/integrator1.toml).
   * - C1
     - At ss, 1.32 V, -20 C switch charge pulled the latch input to 0.42 V; the StrongARM missed pc.
     - serious
     - Switches at a quarter of the charge, larger latch; model hold takes the step's share.
     - quantizer_pc_margin, dc decisions at the high-cold crossings.
