==========================================
alevin-column design review
==========================================

1. Findings
===========

The plan was reviewed before design by reviewers who had only the specification and the plan, and
the circuit was then reviewed again from the plan and the specification. Each finding below is given
with its failing case, its severity, the fix and the test that covers it. A test marked *not built*
stands in ``signoff/pending`` under the key given. The figures in the failing cases are the
reviewers' estimates by hand, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - id
     - failing case
     - severity
     - fix
     - test
   * - O1
     - B's bottom closes onto Y while its VIN switch is still on at SIG to S1, gain 8; about 50 mV
       (64 LSB), proportional to the signal
     - blocks column rows at gains 2 to 8
     - break and make strobes at every edge where an enable changes (``nov``, ``swdrv``), tops
       before bottoms, closings after the gap, unchanged switches left on
     - ``column`` rows ``s1_step_g8`` and ``s1_step_g1`` (Y at the end of S1 less Y at the end of
       SIG, spread over dark and full scale, within 0.2 mV at every corner); ``blocks`` row
       ``edge_order`` judges every gate of ``nov`` and nine drivers over eight strobed edges, and
       ``tests/test_edge_order.py`` and the fault ``nov_break_swap`` show a swapped order counted
   * - O2
     - standard devices at ss_cold, 1.71 V: both halves of a gate off near 0.9 V, PMOS pair and NMOS
       preamp without headroom
     - blocks every row at ss_cold
     - lvt transmission gates, pfet_01v8_lvt input pair in its own well, lvt preamp
     - ``blocks`` rows ``tg_resistance``, ``ota_headroom``, ``booster_headroom``, ``bias_headroom``
       and ``cmp_headroom`` at ss_cold
   * - O3
     - settling ignored the gate load on Y and the step of the sampling phase
     - blocks residue accuracy at ss_hot
     - OTA sized for the sampling step, 300 fF on Y for margin, slew current above 30 µA
     - ``settle``: the A2 and S2 steps with d1 = +1 at VTHP and with the bench threshold 100 mV low,
       read 90 ns after the edge against a stretched run, at every corner
   * - O4
     - input-top charge gives gain-dependent offsets that one mean would read as error
     - blocks column rows
     - offset removed per gain, half-size antiphase dummies on X
     - ``column`` prints ``offset_lsb_g1`` to ``offset_lsb_g8`` and ``s1_step_mv_g*`` at every corner
   * - O5
     - supply rejection budgeted 9 dB high and read at the bottom of the range
     - costs margin
     - B's X switch at minimum gate area, VDD-referenced cascode bias, ``psr`` at three levels
     - ``psr`` .ac in hold with Y at 0.44, 0.86 and 1.28 V
   * - L1
     - 0.8 V at gain 1 did not convert to below code 1023
     - blocks a requirement
     - span 0.84 V (0.88 V since the OTA's offset was measured), dummies, dark and full scale at
       every gain with an unclipped ideal
     - ``column`` dark and full scale at all four gains at every corner; ``make sweeps`` runs the
       4 mV steps from 0.76 to 0.80 V at gain 1 once at tt (``range_end``, rows ``range_end_top``
       and ``range_end_error``), recorded in ``doc/sweeps.md``
   * - L2
     - switch charge on X follows VDD and is sampled, which .ac cannot see
     - blocks ``psr_100k`` at gains 4 and 8
     - dummies, and ``psr`` as the worse of the .ac and the held change with VDD
     - ``psr`` runs the column at VDD and VDD + 10 mV and prints the held change after S1 and A2 at
       each gain; ``make psr_tone`` reads a 101.7 kHz tone over 16 rows in the code spectrum at tt
       and ss_cold, recorded in ``doc/psr_tone.md``
   * - L3
     - the last 1.5-bit decision lets comparator offsets reach the code edges
     - costs margin on ``dnl``
     - sign decision in S10 against VCM, D = (C + 1023) / 2
     - built into ``column_ctrl`` and ``column_core`` and used by every column bench; ``blocks`` row
       ``cmp_offset_redundancy`` holds both comparators, at VTHP and VTHN, within the ±105 mV
       redundancy with mismatch; ``make sweeps`` runs the ramp once at tt with VTHP 100 mV high and
       VTHN 100 mV low (``threshold_ramp``), recorded in ``doc/sweeps.md``; the model's code density
       with offsets of (+100, 0), (0, −100) and (+35, −35) mV reads under 0.1 LSB, and both
       thresholds moved 100 mV read 0.19 LSB, a listed miss (``tests/test_model_offsets.py``,
       ``model_offset_pairs``)
   * - L4
     - the transfer pulled X below ground at gains 2 and 4
     - costs about 2 LSB at ff_hot
     - A and B park on VCM for one clock of S1
     - ``column`` prints ``x_min_v``, the lowest X in S1, over gain 2 at reset 0.8 V and gain 4 at
       reset 0.6 V at full scale, at every corner
   * - B1
     - noise missed 180 µV at ff_hot with a real noise factor
     - blocks ``noise_gain8``
     - 75 fF units and long sinks. The OTA's white input floor simulates at 22.8 nV/√Hz at tt and
       19.3 to 27.3 nV/√Hz over the corners (``signoff sim`` of ``noise`` at commit 59de876, OTA
       and array extracted)
     - ``noise`` prints every sampling term and the reset term against F·kT/C
   * - B2
     - VDD-to-X capacitance not budgeted
     - costs margin
     - input well on the common source, every VDD-to-X path under 2 fF
     - ``psr`` at ff_hot and ss_hot. The extracted array holds no VDD net, and its top plates
       couple only to ground and to other plates (``signoff run signoff/caparray.toml``). The
       OTA's part of the X-to-VDD capacitance is *not built* (``ota_layout``)
   * - B3
     - the longest run and CI were understated
     - costs margin on the CI aim
     - one conversion timed first, column benches split into parallel decks, ``minutes`` set
     - one conversion at gain 8 (``make``, bench ``one``, 4.95 µs) took 251 s of CPU at tt on the
       schematic, against 446 s before the ten-transistor driver and the gated strobes, run by hand
       under ``/usr/bin/time`` outside CI; CI prints each bench's wall time
   * - B4
     - array area ignored the MIM spacing rules
     - cosmetic
     - 75 fF units at 7.3 µm pitch
     - the drawn array (``layout/caparray.tcl``) passes Magic's full rules and the kit's KLayout
       deck in ``signoff/caparray.toml``; Magic's rules set 9.75 by 7.52 µm and 7338 µm²
       (``doc/notes.md``, entry 18)

2. Second review
================

The cases below came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - id
     - failing case
     - severity
     - fix
     - test
   * - R1
     - a constant VDD step is cancelled by CDS, so ripple between the reset and signal samples
       (about 21 mV/V at gain 8 from the X-switch gates) goes unseen
     - may hide a miss of ``psr_100k``
     - the drivers of every top-plate switch, the reset switch and their dummies run from VTOP, a
       quiet gate level (new reference port)
     - ``column``, rows ``psr_100k`` and ``psr_5m``: ``psr`` takes the worst of the hold .ac, the
       .ac of RST and SIG at each gain weighted by 2 sin(π f T) with T = 1 µs (``psr_cds_*``) and
       the sampled change with VDD, at every corner, and at tt runs ``benches/psr_step.sp``, a
       100 mV VDD step between the samples at gain 8, against its prediction (57.6 dB against
       55.0 dB, ``signoff sim`` at tt, schematic); the 101.7 kHz tone read in the code spectrum is
       ``make psr_tone``, recorded in ``doc/psr_tone.md``
   * - R2
     - enables launched at the same edge as the break strobe arrive after it, so a top switch opens
       only at the make
     - blocks every column row once routed
     - the control launches every switch enable at the falling edge, half a clock ahead, and the
       drivers act only at the strobes; the DAC enables follow the latched decisions, which settle
       a few ns after the falling edge
     - every column bench runs the control this way; the flow prints the enable margin at its slow
       and fast corners (``flow``)
   * - R3
     - with one level at gains 2 and 4, removing the mean offset leaves zero error by definition
     - hides gain errors at gains 2 and 4
     - dark and full scale at all four gains, each gain's offset taken at dark
     - ``column`` (``err_lsb``) and ``tests/test_column_post.py``
   * - R4
     - idle and the park clock leave the loop with little load and no stability check
     - may cost phase margin below 55 degrees
     - idle groups C to F keep their bottoms on Y until the cycles begin; 300 fF on Y in the OTA
     - ``stab`` includes idle in ``pm_reset`` and the park clock in ``pm_transfer``
   * - R5
     - OTA offset enters the dark level with weight 2.5 and can clip dark or full scale
     - may lose the ends of the range on some columns
     - Vref raised from 0.42 to 0.44 V, so the margins at each end grow from 20 to 40 mV; rule:
       2.6 Vos plus the pedestal and dark noise must fit in them
     - ``blocks`` rows ``ota_offset`` (ten fixed-seed samples of four OTAs in the reset loop, 13.1 mV)
       and ``ota_offset_systematic`` (every corner, 5.68 mV); ``column`` rows ``offset_dark_g8`` and
       ``offset_full_g8``: dark and full scale at gain 8 with the worst sampled offset, 9.83 mV, in
       series with the OTA's VCMI input

3. Review of the first whole column
====================================

The cases below came from a review of the landed column on the schematic at the four corners. Their
ids are those of that review. Each test is a run of ``signoff run`` on the configuration named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - id
     - failing case
     - severity
     - fix
     - test
   * - R2
     - ``settle`` had only cases whose first decision was +1, while the falling residue starves the
       output cascode that the NMOS booster drives
     - blocks ``residue_settling`` until shown
     - four cases, d1 = +1 with Y 10 mV above VTHP and 10 mV above a threshold moved 100 mV low,
       d1 = -1 with Y 10 mV below VTHN and below a threshold moved 100 mV high, each decision read
       from the comparators
     - ``column``, row ``residue_settling``: ``settle`` on the frozen column with the real drivers
       of A's switches, reltol 3e-5, printing each case and ``resolution_mv`` (0.039 mV)
   * - R3
     - ``err_lsb`` subtracted floor(ideal) and an integer dark offset, so its resolution was one LSB
       against a one-LSB limit
     - costs margin
     - real-valued ideal 512 (Y - VCM)/Vref + 511.5, and each gain's offset the mean error of its
       rows, since the dark row alone carries up to half an LSB of its own quantization
     - ``tests/test_column_post.py``: errors of 1.6 and 1.4 LSB that the integer method read as 2,
       and the worst in both orders
   * - R5
     - CI failed on a clean clone after 106 minutes, with about 16 decks on 8 cores
     - blocks every landing
     - PGA, settling and the sampled supply term on the frozen column with bench strobes, KLU,
       device bypass and a 5 ns largest step in the whole-column deck, no conversion outside the
       rows, each bench's CPU time printed from its runs
     - ``make check`` prints ``scripts/bench_times.py`` after each configuration; the clean-clone run
       of commit a186f6d took 41 minutes and 282 CPU-minutes, so the budget stands in
       ``signoff/pending`` (``ci_cpu_budget``)
   * - R4
     - the two cascode boosters of the OTA are feedback loops with no stability figure; probed, the
       NMOS booster had 42.3 degrees (ss_cold) and the PMOS booster 49.5 degrees (tt) on the
       schematic
     - blocks "each feedback amplifier's stability shown"
     - about 2.6 fF of MIM on each booster output (``CBN`` to vss, ``CBP`` to vdd), which lowers
       the booster crossovers by 5 to 13 % (doc/notes.md, entry 15)
     - ``blocks`` rows ``booster_n_margin`` (45 degrees) and ``booster_p_margin`` (50 degrees) from
       ``ota_boost_loop``, a Tian probe between each booster output and its cascode gate, in the
       amplify, sample and gain-8 settings with Y at 0.46, 0.86 and 1.26 V, at every corner;
       ``stab`` takes each configuration of ``pm_pga`` to ``pm_amplify`` at its worst Y level
   * - R6
     - the OTA's flicker was referred to the input with a noise gain of 8, while SIG at gain 8 has
       1 + (32C + Cx)/4C
     - costs margin
     - noise gain read from .noise as the gain from ``Vn_inp`` to Y in SIG at 10 kHz (9.77 to 10.0
       over the corners, 9.87 at tt, ``signoff sim`` of ``noise`` at commit 59de876, OTA and array
       extracted); the CDS difference of the OTA input is referred through the noise gain less
       one, over the gain
     - ``column``, row ``noise_gain8``: ``noise`` prints ``noise_gain_sig`` at every corner
   * - R7
     - block decks named by this review ran in no configuration
     - leaves claims untested
     - ``cmp_gain``, ``cmp_offset`` and ``ota_boost`` run with rows of their own; ``cmp_offset``
       bisects single decisions, with mismatch; ``ota_gain`` (``ota_swing`` over a narrower range)
       and ``cmp_idle`` (comparator current, which the column's power row includes and the plan
       gives no limit of its own) were deleted
     - ``blocks`` rows ``cmp_preamp_gain`` (5 or more), ``cmp_headroom``, ``cmp_offset_systematic``
       and ``booster_headroom`` at every corner, and ``cmp_offset`` (mean ± 3 sigma of 20 mismatch
       samples within ±30 mV) at tt

4. Review of the drawn column
=============================

The cases below came from a review of the column with the OTA and the array drawn, the model, the
control's flow and the datasheet. Their ids are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - id
     - failing case
     - severity
     - fix
     - test
   * - D1
     - the top-plate and reset drivers ran from the pin VTOP, which every bench held quiet while VDD
       moved; with VTOP stepping with VDD, a 100 mV step in SIG at gain 8 moved Y at the end of S1
       by −3.68 mV (28.7 dB)
     - blocks ``psr_100k``
     - ``vtopreg`` makes the drivers' supply inside the column: sixteen native NMOS followers whose
       gate is held on a MOS capacitor, refreshed to VDD while the reset enable is high and lifted
       by about 4 % of VDD when the refresh ends; VTOP left the ports (``doc/notes.md``, entries 50
       to 62)
     - every psr deck moves VDD with nothing else held; ``column`` row ``psr_100k`` at every corner
       and gain, and the project's row ``psr_step_agreement`` (the step between the samples within
       2 dB of the weighted .ac at every corner, missed at ss_cold and pending); ``blocks`` rows
       ``vtopreg_*`` on the drop, start-up, ripple, recovery, rejection and noise of the regulator
   * - D2
     - the frozen decks of ``pga``, ``settle`` and ``psr`` took the strobe times of tt at every
       corner and supply
     - costs truth in ``psr``, ``pga`` and ``settle``
     - each bench first runs ``nov`` on its column loads at its own corner and at every supply that
       it uses (``benches/nov_strobes.sp``) and builds its strobes from the measured edges
       (``doc/notes.md``, entry 47)
     - the strobe times print as figures of each bench; ``make psr_column`` compares the sampled
       term at the end of S1 with two whole-column gain-8 rows at reltol 1e-6 and misses by 7.8 dB
       at ss_cold, a listed miss in ``signoff/pending`` (``psr_column_s1``, ``doc/psr_column.md``)
   * - D3
     - in four back-to-back rows at 9 µA and reltol 1e-3, ``en_a_vrp`` and ``en_a_vrn`` were high
       together for a cycle and the residue was 861 mV off, while the code still read right
     - blocks every whole-column figure
     - d_cosim dropped an enable change after truncating a time step with both decisions queued; the
       control's delay is now the decks' largest time step, so it never truncates
       (``doc/notes.md``, entry 46)
     - rows ``enables_column``, ``enables_column_ramp``, ``enables_mismatch_column`` and
       ``enables_s1_step`` (zero patterns at every strobe, every corner), ``residue_column``,
       ``residue_column_ramp`` and ``residue_mismatch_column`` (each cycle against 2 Y − VDAC), and
       ``column_iref9`` and ``column_iref11`` at tt; ``tests/test_cycle_check.py`` plants
       exclusive pairs, unclean levels, a wrong reference and a DAC enable against its decision
   * - D4
     - ``s1_step_g8`` read 0.258, 0.196 and 0.176 mV against 0.2 mV in three runs of one design
     - costs honesty
     - the bench ``s1_step`` runs one deck a row that stops after S1, at reltol 1e-5, and prints its
       resolution of 0.025 mV from a comparison at 1e-6 (``doc/notes.md``, entry 49)
     - ``column`` rows ``s1_step_g8`` and ``s1_step_g1``; ``s1_step_g8`` read 0.245 mV at ff_hot on
       the bench supply VTOP and 0.093 mV on ``vtopreg`` (CI run of commit 4deb79f); the cause of
       the former figure was not found, and the break order was traced and is not it
   * - D5
     - the README's and the datasheet's tables came from an older run than the pending list
     - costs honesty
     - both tables are written by ``scripts/results_table.py`` from the ``values.csv`` of one
       clean-clone CI run, which they name
     - README section 2 and ``doc/datasheet.md`` section 4
   * - D6
     - ``noise`` referred the frozen charge through a unit taken from A's top plate with its wiring,
       about 9 % low in voltage
     - costs truth in ``noise_gain8``
     - the unit from the current between A's plates, the SIG run from 1 Hz (``doc/notes.md``,
       entries 44 and 45)
     - ``column`` row ``noise_gain8``; ``noise`` prints the three units and the gain-8 figure on
       column lines of 2, 4 and 8 pF at every corner
   * - D7
     - the model clamps the residue at 0 and VDD rather than at the OTA's measured swing
     - minor
     - none: every residue of a conversion inside the input range stays within 0.42 to 1.30 V by the
       redundancy, where the OTA's gain is measured and used, so the clamp acts only beyond the range
     - ``model`` rows ``dnl`` and ``missing_codes``; the range end is recorded in
       ``doc/sweeps.md``
   * - D8
     - the model takes its settling from ``ota_step`` rather than from the ``settle`` configuration
     - minor
     - none yet: ``ota_step`` steps the OTA alone in the amplify and sample loads of the array,
       while ``settle`` runs the frozen column with its switches and drivers, so the model may
       take a smaller settling error than the column has; the column's own figure is held by
       ``residue_settling``
     - ``column`` rows ``residue_settling`` and ``model_agreement``
   * - D9
     - the array's centroid check in ``layout/caparray.tcl`` allows a whole unit pitch
     - minor
     - none: the largest offset is G's, 0.373 pitch, printed on every build; the bound of one pitch
       is the layout requirement of the array
     - ``make layout`` prints each group's centroid and stops above one pitch
   * - D10
     - the OTA's own capacitance from X to VDD is not printed
     - minor
     - *not built*; the extracted OTA is inside every psr term, but no row holds its part under
       2 fF
     - ``signoff/pending`` (``ota_layout``)
   * - D11
     - ``doc/model.md`` said that the ``model`` bench converts its ramp in Icarus
     - minor
     - the document names Verilator, in which the ramp runs
     - ``doc/model.md`` section 4
   * - D12
     - the documents gave psr_100k's worst frozen term, 45.9 dB at ff_hot, as the whole column's
       margin; a 100 kHz tone moves the held residue more
     - costs honesty
     - documents narrowed (``doc/notes.md``, entry 64)
     - none; ``psr_step_agreement`` and ``psr_column_s1`` pending
