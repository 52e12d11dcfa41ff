Design review findings
======================

The filter plan has been through four reviews. We keep
every finding here with the case that fails, the fix and the test or run that
covers it. A test or run that does not exist yet is marked planned.

First review
------------

The first review worked from the requirements and the plan, with hand
calculation and short ngspice runs on the kit models. Its findings R1 to R11
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 400 mVpp at 1 MHz, 10 MHz setting, ff -40 C cap low and tt 27 C. The
       v^2 common-mode current of each quad moves the output common mode,
       which is the gate bias of gm2, and THD reaches -22 dB and -37 dB.
     - serious
     - Complete common-mode feedforward through a replica pair and the load
       mirror, plus one linear CMFB per output pair with about 100 uS per
       output at 2 MHz. The bias study carries the residual term in its HD3
       constraint.
     - The bias study's HD3 constraint (``make bias``, section "Distortion
       and the common-mode ripple" of ``doc/bias_study.md``): without
       feedforward no W/L meets it, and with 5 % feedforward error and
       100 uS of CMFB the worst model HD3 is -54.5 dB at ff -40 C. The thd
       row on the schematic at all 30 points in ``signoff run`` on 847803a
       (worst -46.5 dB at fs -40 C 3.6 V, with 2.60 mV of 2 MHz ripple
       printed beside it by the tran bench), and ``make probe``: 74 uS and
       96 uS of common-mode conductance per output at tt 27 C and ff -40 C
       cap low (``doc/nq_gm.md``).
   * - R2
     - VC = 1.6 V, VDD = 3.0 V, ff -40 C and sf 125 C. A cascode gate from a
       fixed IBIAS mirror caps the load current, the outputs fall to about
       0.5 V, and .ac still reports a cutoff near 11 MHz.
     - serious
     - The load mirror is driven by the replica and the cascode gate follows
       the mirror. Loads and trim are sized for VC = 1.6 V at -40 C. The
       window_cm row bounds the output common-mode error at both window ends
       to 50 mV. Case 3 below replaces the two-diode stack.
     - window_cm row on the schematic at all 30 points in ``signoff run``
       (worst 16.7 mV at sf -40 C 3.6 V), and the saturation table of
       ``make oppoint`` at both window ends (``doc/nq_gm_op.md``). On
       extracted netlists and ``make crossings`` (planned).
   * - R3
     - Every corner at the 10 MHz setting with W = L = 10 um. Channel charge
       gives 8.7 degrees of lag at 10 MHz and a right-half-plane zero near
       63 MHz, so a 63 % step crossing reads f_c about 13 % low.
     - serious
     - Quad size set by offset, lag and current together (W = L of about
       5.8 um, or larger with MIM lead capacitors). The cross-check uses a
       small step and fits the slope of the log of the settling tail.
     - ``bias/tests/test_sweep.py`` runs the fit deck at tt 27 C and holds
       the simulated lag of each size within 20 % of the hand value; in
       ``make bias`` the ratio lies between 0.95 and 1.05 at all 45 points,
       and W = L = 5.8 um lags at most 3.45 degrees at the 10 MHz setting.
       excess_phase row on the schematic at all 30 points in ``signoff run``
       (worst 2.45 degrees at ff -40 C 3.6 V), and the channel-charge hand
       check of ``make oppoint`` (ratio 1.10 at tt 27 C). fc_xcheck row on
       the schematic at all 30 points in ``signoff run`` on 847803a (worst
       0.58 % at ss -40 C 3.6 V). ``benches/tests`` holds the log-slope fit
       on a step with a 20 % undershoot, whose 63 % crossing reads f_c 15 %
       low.
   * - R4
     - CI on a two-core machine. The first plan needed 426 ngspice runs, 85 to
       100 minutes of work.
     - serious
     - Rows run at 3.0 V and 3.6 V only (30 points), start-up moves into the
       tran bench, and each bench prints all its figures from one run. About
       320 runs remain.
     - Measured time of the whole CI run and of the ac, tran, offset and
       noise benches in README.md, with the two-core figures.
   * - R5
     - Opened CMFB via. With two square-law sense devices the CMFB balances on
       the remaining one, the output common mode moves 83 mV to 265 mV and the
       gain stays above 30 dB. Opening the common drain instead voids the run.
     - serious
     - With complete feedforward the CMFB is the only DC anchor, so its loss
       rails the outputs. The patch opens the via that carries the sense
       current to the load trim. The integrator deck lists the bisection in
       ``may_fail`` and falls back to VC = 1.2 V, so dc_gain_db is always
       printed.
     - ``cmfb_via_open`` fault entry, run once by hand first (planned).
   * - R6
     - Halving the fingers of a quad device keeps K if W is the total width,
       so the fault would change only junction capacitance.
     - minor
     - W is the finger width. The SPICE device gets w = W x fingers and
       nf = fingers, and the patch halves the finger count.
     - Unit test of w and nf in the ``device`` module (covers the width
       rule). ``halved_finger`` fault, run by hand at ff -40 C and ss 125 C
       (planned).
   * - R7
     - A ring check that counts gaps passes when the ring is deleted.
     - minor
     - Devices are found from the built diffusion and a closed tap loop must
       enclose all of them. No ring is an error of its own.
     - ``nqgen check`` ring closure with unit cases for no ring, a one-step
       gap and a device outside the loop, all failing.
   * - R8
     - excess_phase_deg and fc_xcheck_pct have only a max, so a signed value
       passes by being negative.
     - minor
     - Both are printed as magnitudes, with the signed values under other
       names.
     - ``signoff run`` on the ac bench (excess_phase_deg and
       excess_phase_signed_deg), and ``benches/tests`` with a stub integrator
       of known negative phase error. The tran bench prints fc_xcheck_pct and
       fc_xcheck_signed_pct, and its post script is tested with steps of
       both signs of error.
   * - R9
     - Two CMFB loops on one output pair. A reference mismatch of 1 mV to 2 mV
       can switch one cell's loads off.
     - minor
     - One integrating CMFB per output pair drives the trim of every
       transconductor on those outputs.
     - cm_settle and start-up with fixed-seed mismatch samples in
       ``make crossings`` (planned).
   * - R10
     - A deck with a fixed VC measures THD at the wrong bias, about 5.6 dB
       optimistic at ff -40 C.
     - minor
     - Every deck that judges a row at the 10 MHz setting runs the bisection
       itself.
     - The ac bench prints vc_10mhz_v, or vc_fallback_v where the window
       holds no setting (``benches/tests``). The tran bench includes the
       same bisection from ``benches/setting.inc`` and prints vc_10mhz_v, or
       without a setting prints its figures under the prefix ``fallback_``.
       The offset and noise benches include the same file and do the same
       (``benches/tests/test_offset.py`` holds the offset bench's fallback
       on a stub).
   * - R11
     - Concern that ``ROW/schematic`` items could not be listed as pending.
     - minor
     - None needed. The lock allows ``ROW/schematic`` under every locked row.
     - ``signoff/pending`` carries the ``ROW/schematic`` rows of the locked
       list.

Second review
-------------

The second review read the plan and the specification and ran nothing. We ran
the shortest simulation that shows each of its four cases. The decks are in
``sim/review`` and ``make -C sim/review review`` runs them all, with run
folders under ``build/review``. Case 3 uses the kit models. The CMFB, the loads and
the benches were not designed when these decks were written, so cases 1, 2 and 4 use ideal stand-ins
(controlled sources, resistors and capacitors). These decks are studies and
sign no row off. Every figure below comes from one ``make review`` run, whose
logs are in ``build/review/<deck>``.

All four cases held for the plan. Each case stays open on ``signoff/pending``
under the row named below, with the rule that the part must carry, until the
part is built. Case 3 is now covered on the schematic by the saturation table
of ``make oppoint`` (``doc/nq_gm_op.md``), which holds every branch of
``nq_gm`` and ``nq_cmfb`` saturated at VC = 1.6 V and 1.0 V, -40 C and
125 C, VDD = 3.0 V, at all five corners. Cases 1 and 2 are covered on the
schematic by the tran bench, whose rules are given under each case below. In
``signoff run`` on 847803a start-up took at most 1.33 us (ss 125 C 3.0 V)
against the operating point, and the longest of the three common-mode steps
at most 238 ns (ss -40 C 3.6 V, at VC = 1.0 V). The step at VC = 1.6 V
settled within 118 ns at every point and did not oscillate. With the
crossings ss_lo and fs_lo added, ``signoff run`` on 4c724e5 gave at most
240 ns (fs_lo -40 C 3.6 V, at VC = 1.0 V). Case 4 is covered by the offset
bench on the mismatch samples, as given under the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 18 16 32

   * - Case
     - Failing case
     - Deck
     - Held
     - Pending row
   * - 1
     - Start-up judged against the run's own final value
     - ``startup.sp``
     - yes
     - none on the schematic; startup and cm_settle stay open for the layout
   * - 2
     - Common-mode loop unstable at the top of the VC window
     - ``cmloop.sp``
     - yes, on the plan's numbers
     - none on the schematic; cm_settle stays open for the layout
   * - 3
     - Cascode bias from a two-diode stack does not fit
     - ``cascode.sp``, ``cascode_corners.sh``
     - yes, at all five corners
     - none on the schematic; the layout stays open under
       ``nutmeg:cell:nq_gm``
   * - 4
     - Supply rejection measured on a symmetric circuit
     - ``psrr.sp`` and a hand calculation
     - yes
     - none; the psrr row is a stretch row and holds on the schematic

Case 1. Start-up against the run's own final value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A capacitive CMFB detector with a slow DC path can hold wrong charge after the
supply ramp. The output common mode then drifts so slowly that a short
transient compared with its own last sample reports settling at once.

``startup.sp`` models the detector as 1 pF with a 1 GOhm DC path (1 ms), an
ideal loop that holds the detector at VC = 1.2 V, and a coupling capacitor
that leaves 200 mV of wrong charge after a 1 us ramp to 3.0 V. In the 25 us
transient the output common mode moves 4.74 mV after the ramp. Against its own
final value the outputs are inside 5 mV at 0.95 us, which passes the 20 us
limit. Against a separately solved .op of the same circuit (1.200 V) the
output is still 195 mV off at 25 us, and the deck prints startup_us = 1e6 as
its failing figure. A 5 ms run of the same deck settles to the .op value at
3689 us. We did not run the case of an output stuck at a rail.

Rule for the tran bench: startup_us and cm_settle_ns take their final values
from an .op solved at the same VC, VDD and inputs. A run that never comes
inside the band prints 1e6. Note that the .op of a capacitive detector is
defined only by its DC path, so that path must be a real element of the
netlist.

Case 2. Common-mode loop at the top of the VC window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review estimates that the trim transconductance rises 3.6 times from the
10 MHz setting to VC = 1.6 V at -40 C, which moves the loop's unity-gain
frequency fu from 16 MHz to 58 MHz, while the CMFB's own poles at 25 MHz and
30 MHz stay where IBIAS puts them. We did not check the 3.6 times, because the
CMFB is not designed. The stability part follows by hand. The loop
fu/s x 1/((1 + s/p1)(1 + s/p2)) has the characteristic polynomial
s^3 + (p1 + p2) s^2 + p1 p2 s + 2 pi fu p1 p2, and the Routh test gives
stability only for fu < p1 + p2 = 55 MHz, with oscillation at
sqrt(p1 p2) = 27.4 MHz.

``cmloop.sp`` builds this loop from ideal elements and runs .ac of the open
loop. In place of the input common-mode step it adds a 50 mV step at the
output of the closed loop.

.. list-table::
   :header-rows: 1

   * - fu (MHz)
     - Crossover (MHz)
     - Phase margin (deg)
     - Step response
   * - 16
     - 13.0
     - 39.0
     - inside 2 mV after 81 ns
   * - 54
     - 27.1
     - 0.5
     - still ringing at 3 us
   * - 56
     - 27.6
     - -0.5
     - grows 5 times from 0.2 us to 3 us
   * - 58
     - 28.1
     - -1.5
     - grows 122 times from 0.2 us to 3 us

The bound falls between 54 MHz and 56 MHz, as the hand calculation gives. A
bench that steps the common mode only at the 10 MHz setting cannot see this.

Rule for the tran bench: the 50 mV input common-mode step is run at the 10 MHz
setting, at VC = 1.0 V and at VC = 1.6 V, and cm_settle_ns is the longest of
the three. The CMFB design must keep fu below p1 + p2 with margin at
VC = 1.6 V and -40 C, where the load current is highest.

Case 3. Cascode bias from the mirror's diode stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the replica current flows through two stacked pfet diodes, VDD must cover
two pfet V_SG plus the replica's V_DS,sat. ``cascode.sp`` tests this with the
kit models at VDD = 3.0 V, -40 C and VC = 1.6 V. The replica is the half-size
device (nfet W = 2.9 um, L = 5.8 um), the output branch has pfets twice as wide
with its drain held at 1.6 V, and all pfet bodies are at VDD. The proposed
arrangement is a wide-swing mirror. Its mirror gate is taken from the cascode
drain, so the replica sees one pfet V_SG below VDD, and the cascode gate comes
from a separate pfet diode, five times narrower, fed by its own replica.
``cascode_corners.sh`` runs the deck at the five process corners with three
pfet sizes of about 200 um^2. We ran only -40 C, VDD = 3.0 V and the
half-size replica.

The slow pfet corner of this kit is ``sf``. It has the highest pfet threshold
magnitude (1.22 V) and the lowest pfet current of the five, while its nfet
V_th is the lowest. The highest nfet V_th is at ``fs`` (0.94 V for the
replica).

The table gives the worst value over the five corners. The margins are V_DS
minus V_DS,sat of the named device. The current ratios are taken against the
same replica with its drain at 1.5 V (14.9 uA to 19.6 uA over the corners),
and for the output against twice that.

.. list-table::
   :header-rows: 1

   * - pfet W/L (um)
     - Stack, replica V_DS (mV)
     - Stack, output current
     - Wide-swing, replica margin (V)
     - Wide-swing, output current
     - Wide-swing, output cascode margin (V)
     - Wide-swing, bias replica margin (V)
   * - 10/20
     - 2 to 15
     - 0.8 % to 5.3 %
     - -0.31
     - 62 %
     - -0.09
     - -0.47
   * - 20/10
     - 9 to 54
     - 3.0 % to 19 %
     - 0.53
     - 99.1 %
     - 0.21
     - -0.22
   * - 28/7
     - 18 to 99
     - 5.7 % to 33 %
     - 0.74
     - 99.5 %
     - 0.51
     - 0.12

The two-diode stack fails at every corner and every size, not only at the slow
pfet corner. The replica sits deep in triode and the loads deliver at most a
third of the quad current. The wide-swing mirror fits once the pfet overdrive
at the window-top current is small enough. At W/L = 2 the replica and output
fit but the bias replica leaves saturation at four corners. At W/L = 4
(28/7 um) every device of the replica, bias and output branches is saturated
at all five corners, and the two mirror devices have the least margin (71 mV
above V_DS,sat at ``fs``). A lower pfet overdrive raises the
loads' share of the offset (X/V_ov,p times their mismatch), so the offset bench
must confirm the chosen size.

Rule for ``nq_gm``: the load mirror is a wide-swing cascode mirror whose
cascode gate comes from a separate diode carrying its own replica current.
Every device of the replica, bias and output branches is saturated at
VC = 1.6 V, -40 C and VDD = 3.0 V at all five process corners.

Case 4. Supply rejection on a symmetric circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ac bench runs at process corners without mismatch. Both halves are then
identical and supply ripple cancels exactly in the differential output. By
hand, if each output follows VDD by 0.5 V/V at 1 MHz and the two supply gains
differ by 4 %, the differential supply gain is 0.5 x 0.04 = 20 mV/V. The
filter's gain at 1 MHz is 0.995 for f_c = 10 MHz, so psrr_db is about 34 dB
against the 40 dB limit.

``psrr.sp`` checks this on a resistor-loaded pair (50 kOhm load, 50 kOhm to
ground, so 0.5 V/V per side) with an ac source on VDD at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Mismatch
     - Differential supply gain (mV/V)
     - psrr_db
   * - none
     - 0
     - inf
   * - load resistor 4 % high
     - 9.8
     - 40.2
   * - resistance to ground 4 % high
     - 9.8
     - 40.2
   * - supply gain of one side 4 % high
     - 20.0
     - 34.0

The symmetric circuit prints no finite figure at all. Note that 4 % in one
resistor of the divider moves that side's supply gain by only 2 %, so the
review's 34 dB assumes the 4 % lands on the supply gain itself. Either way the
figure depends on mismatch that the corner runs do not contain.

Rule for the offset bench: psrr_db at 1 MHz is measured on the fixed-seed
mismatch samples of the offset bench, every sample is held to 40 dB, and that
figure is quoted in the datasheet. The locked specification now puts the psrr
row there, and the ac bench prints no psrr_db.

Covered by the offset bench (``benches/offset.sp``). ``signoff run`` on
4c724e5 ran 40 fixed-seed samples at each of the five corners and held every
one of the 200 to 40 dB on the schematic. The least was 62.6 dB (ff, seed
21). A transient with a 1 MHz tone on VDD gave the same figure within
0.001 dB in 21 samples at ff (``doc/nq_gm.md``, offset bench).

Third review
------------

The third review read the requirements and the whole plan with its layout
sections, with the schematic design note beside it, while simulations of the
schematic with mismatch and at the passive crossings ran beside it. Its
findings are T1 to T5, and the simulations gave P1 and P2. The redesign for
mismatch answers T1, P1 and P2. T3 and T4 are rules for the
layouts of ``nq_gm`` and ``nq_cmfb`` that are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Offset bench at tt, 27 C. The trims MTP and MTN ran in weak inversion
       with a g_m near that of a quad device, and with the balance sources
       and the mirror they put the filter's offset at 25.6 mV (mean plus
       3 sigma of 40 samples) against 10 mV.
     - serious
     - The trims and balance sources left the outputs. The CMFB now steers
       the mirror's diode node, where its mismatch moves both outputs
       together. The mirror became 1:1 with 201 um^2 per output branch and a
       lower W/L, and the quad grew to W = 8 um, L = 6 um. The offset budget
       by hand counts every group on the outputs.
     - The offset row in ``signoff run`` on 7a06362: mean plus or minus
       3 sigma of 40 samples at most 7.0 mV (fs) at the five corners. The
       budget by hand beside ``make mc`` in ``make oppoint``
       (``doc/nq_gm_op.md``).
   * - T2
     - CI time with 40 offset samples at all 30 points, 1,321 runs and
       60 minutes on two cores.
     - refuted
     - None. The locked offset row has no ``at``, so it runs 40 samples at
       each corner's own temperature and supply, 200 runs, and the count was
       wrong. ``make mc`` runs 40 samples at any other point.
     - The README's measured times: ``.ci/run`` on two cores.
   * - T3
     - LVS of ``nq_gm`` and ``nq_cmfb``: row-end dummies that are not in the
       netlists, and ``ABBA`` rows that put four dummies on one output.
     - serious
     - Every dummy is a device of the description, as in ``nq_quad``. The
       redesign took the trims and balance sources off the outputs, so the
       rows on OUTP and OUTN are the mirror's cascodes PC1 and PC2 only.
     - LVS of each cell when it is drawn (planned).
   * - T4
     - The sense pattern ``SRRS/RSSR`` needs fingers of 0.21 um.
     - minor
     - ``SR/RS`` with one finger each. The redesigned sense and reference
       devices are 1.26 um wide, one finger each.
     - ``nqgen`` refuses a finger below 0.42 um (cargo tests).
   * - T5
     - No build target that stops before sign-off.
     - refuted
     - None. ``make views`` writes the views and runs nothing else, and every
       ``[[fault]]`` entry builds with it.
     - ``signoff/nq_lpf.toml``, the fault entries.
   * - P1
     - THD at fs, -40 C, 3.6 V down to -38.9 dB in eight mismatch samples,
       four of eight failing with low passives. The output common mode moved
       by up to 56 mV at the setting and window_cm reached 61.6 mV at tt, with
       the integrator DC gain down to 29.9 dB. ss with low passives read
       -39.0 dB without mismatch.
     - serious
     - The redesign above, the corners ss_lo and fs_lo in the lock, and an
       acceptance run of 40 samples of the ac, tran and offset benches at
       tt, ss_lo and fs_lo.
     - The thd row at all 42 points in ``signoff run`` on 7a06362 (worst
       -54.0 dB at ff, -40 C, 3.0 V), and ``make acceptance`` (``doc/mismatch.md``).
   * - P2
     - A downward common-mode step at VC = 1.0 V, ss, -40 C, 3.6 V settled in
       283.8 ns in one of eight samples, and the bench stepped upward only.
     - serious
     - The tran bench steps the common mode up and down at the setting, at
       VC = 1.0 V and at VC = 1.6 V, and cm_settle_ns is the longest of the
       six.
     - The cm_settle row at all 42 points in ``signoff run`` on 7a06362
       (worst 253 ns at fs, -40 C, 3.0 V, step down at VC = 1.0 V), the bench's stub test with hand values for both
       directions (``benches/tests/test_tran.py``), and ``make acceptance``.

Fourth review
-------------

The findings of the fourth review came from mismatch samples of a seed-7
draw on 2d54b8e, from the drawn and extracted ``nq_gm``, and from a reading
of the plan against the requirements. The rows
below are those that the offset cut, the layout of ``nq_cmfb`` and the
layout repair of ``nq_gm`` answer. F3, V1, V2 and V5 belong to the
bench-cost issue and the layout of ``nq_lpf``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ff, -40 C, 3.6 V, VC = 1.0 V. The CMFB's own mismatch gives 13.3 mV
       of sigma of the output common mode, mostly through MCMT, PA, PB, PTB
       and PTA, and the cutoff moves 0.061 MHz per mV.
     - serious
     - A budget of 5 mV of sigma for the CMFB's share. Three attempts at it
       are recorded in ``doc/nq_gm.md`` (Offset cut of nq_cmfb), and none met
       it without failing THD or cm_settle. The drawn cell splits PTA, PTB,
       MCMT and MDMP into units of half width, which moved the sense drain
       closer to V_DSAT at the bottom of the window.
     - ``make cmshare`` on b344d99 (``doc/cm_error_share.md``): nq_cmfb's own
       rows give 6.45 mV of sigma by their rss, all rows 6.65 mV, and 40
       samples 7.14 mV. The budget is missed, and ``signoff/pending`` keeps
       it in the row of ``nq_cmfb`` with these figures.
   * - F2
     - ss_lo, -40 C, 3.6 V, 16 mismatch samples of the tran bench. THD mean
       plus 3 sigma -38.7 dB, following the 2 MHz common-mode ripple.
     - serious
     - F1's budget, and the replica matched to the quad (L3, drawn in
       ``nq_quad`` on 9bc6e64, F2 not run again).
     - ``make acceptance`` on 2e128e1 (``doc/mismatch.md``): THD mean plus
       3 sigma -32.9 dB at ss_lo and -35.9 dB at fs_lo (-40 C, 3.0 V) on
       the schematic tran bench, still missed and kept in
       ``signoff/pending``; window_cm and the error at the setting are
       met at every point (28.4 mV and 41.0 mV at most).
   * - V3
     - fs_lo, -40 C, 3.6 V: 5 of 40 samples above 5 degrees of excess phase;
       the supply current at ss, 125 C, 3.0 V moves about 0.7 uA per mV of
       common-mode error.
     - serious
     - The acceptance judges the excess phase and the supply current, and
       each figure at its own worst point of the last sign-off run as well.
     - ``make acceptance`` on 2e128e1 judges both figures at the fixed
       points and at the worst point of their rows in the signoff run on
       4a10c54, with the extracted nq_gm and nq_cmfb in the ac samples:
       excess phase 4.89 deg at most (fs_lo, -40 C, 3.0 V), supply
       current 244.9 uA at ss, 125 C, 3.0 V, both met.
   * - V4
     - Gain after the detector cannot divide PTA and PTB, whose errors enter
       at nodes A and B with the signal.
     - minor
     - The plan's lever reworded: PTA and PTB need area or overdrive.
     - Attempts 1 and 3 of ``doc/nq_gm.md`` (Offset cut of nq_cmfb) changed
       PTA and PTB by area only, and ``make cmshare`` lists their shares.
   * - V6
     - The opened-via mechanism had the wrong sign.
     - minor
     - The plan corrected: with node A open, PB carries the whole tail, CMT
       rises and the mirror drives the outputs to VDD.
     - The opened-via patch run by hand on a clone of 4a10c54 (layout note
       of ``nq_cmfb``, section Opened-via fault): CMT at 1.084 V, the
       outputs at 3.128 V, dc_gain_db 0.058 dB at tt, 27 C, 3.3 V. The
       ``[[fault]]`` entry waits for the layout of ``nq_lpf``.
   * - L1
     - ``nq_gm`` took 12,262 um^2 with 17.5 % diffusion, and the plan's
       floorplan of the filter came to about 32,500 um^2.
     - serious
     - Rows as long as their devices, the cascode units and PBD in one
       slot, PCD and PBT in another, buses over the rows' right ends; a
       budget of 7,500 um^2.
     - ``nq_gm.area_um2`` of ``signoff run`` on 1e6ef24: 7,476.5 um^2
       (``doc/nq_gm.md``, section Compact floorplan). The nfet rows do not
       stand beside the quad, and the lower left of the cell is empty.
   * - L2
     - INP on two outer straps and INN on one inner strap of the quad put
       the filter's output nodes 8 % apart to VSS.
     - serious
     - Mirror-image input straps with a VSS shield between them, and the
       2 % rule judged on the filter's output nodes
       (``sim/pex/wiring.py --filter``, with a hand sum in its tests).
     - ``wiring.py --filter`` on the extracted ``nq_gm`` of the signoff run on 3913a09: the
       filter's output nodes 0.86 % apart to VSS (0.28 % with
       ``nq_cmfb`` added). INP and INN 26.68 fF and 27.01 fF to VSS.
   * - L3
     - The replica stood on bare substrate 26 um above the quad, outside
       its deep n-well, with centroids about 35 um apart.
     - serious
     - MRA and MRB drawn in ``nq_quad`` between the quad's two rows with
       its fingers, straps and source return, MCA and MCB above and below
       them.
     - ``nqgen check``: the group quad_replica holds A, B, a and b on one
       centroid, and its tests refuse the replica moved one pitch either
       way. MCA and MCB have no dummies and stand outside the check.
   * - L4
     - Source returns on 0.4 um met2 tracks up to 86 um long through
       single via1 cuts.
     - minor
     - Every row's source and body track widened up to 1 um and tied to
       both sides of its ladder through four via1 cuts, four-cut vias on
       the quad's riser.
     - ``make pexrc`` on 3913a09 in ``make test``. At VC = 1.6 V (ss, 125 C, 3.0 V, rc netlist of
       6ef4c31, one operating point by hand) the quad's sources rise 0.482 mV
       per uA of finger current and the replica's 0.487 mV per uA
       (``doc/nq_gm.md``, section Compact floorplan).
   * - L5
     - Six internal cascode dummies per output added 18.6 um^2 of drain
       diffusion to each integrating node.
     - minor
     - Each cascode unit on its own diffusion with dummies at its ends
       only.
     - Drain diffusion per output 57.04 um^2 before and 44.64 um^2 after,
       from the extracted netlist (``doc/nq_gm.md``, section Compact
       floorplan).
