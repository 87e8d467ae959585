Design review findings
======================

The notch biquad's plan went through two reviews against the specification. This table keeps every finding with its failing case, how we answered it, and the test or run that must show it. A state of *open* means that the covering test is not built yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR-1
     - The 90 degree lock lands on the transmission zero, because integrator A lags the input by exactly 90 degrees wherever the output is zero. A ``Gin`` made 6.7 % high only moves the lock, and the depth at the new lock stays high. Only a reading at the fault-free lock voltage shows the loss (26.6 dB).
     - high
     - The lock is kept. Depth at the lock is limited only by loss and excess phase at integrator A. The half-segment fault is planted in a direct branch of ``Gin`` and is expected to escape the depth row in this release, so it will be listed as a miss with this reason.
     - The half-segment ``[[fault]]`` and a study run of the faulted biquad at the fault-free lock voltage.
     - open (``lsf:fault:half_segment``, ``lsf:study:held_voltage``)
   * - DR-2
     - The lead from finite OTA gain is ``sum(gA + gB) / (A0 G)``, because both quads on integrator A's virtual ground load it. With ``(gA + gB) / G`` of 4.1 to 6.7, 60 dB of gain costs 0.49 to 0.77 degrees against the 0.47 degrees that 40 dB allows.
     - high
     - The OTA must give 80 dB loaded gain and 200 kHz unity-gain frequency at every corner. The hand analysis budgets the phase per corner before choosing the compensation.
     - ``sizing-5.1`` in ``tests/sizing.test``: ``(gA + gB) / G = 4.45`` on two quads with A0 = 1000 reports 39.3 dB and fails the 40 dB check. The hand analysis gives the budget per corner (Hand sizing, Phase budget and notch depth). Later the ``ota`` bench and ``tune`` at ff 70 C.
     - ``sizing-5.1`` built and passing. The ratio is 4.14 at tt, 27 C and 6.77 at ff, 70 C at the lock (``make sizing``). ``ota`` and ``tune`` open (``lsf:bench:ota``, ``lsf:bench:tune``)
   * - DR-3
     - The first conductance table held one side's current over the full differential voltage, which is half of ``i_d / v_d``. Sized from it, the filter misses the top of the tuning range at ss 0 C.
     - high
     - G is defined as ``(i(OUTP) - i(OUTN)) / v_d``, which equals ``gA - gB``. 13 segments for ``Gin``, ``G12`` and ``G21`` and 9 for ``GQ`` put tt near VC = 0.125 V.
     - ``quad-1.1`` in ``tests/quad.test``: one 20 um segment a branch at tt, 27 C, VC = 0.125 V against 164 nS within 5 %, so a factor of 2 fails. ``sizing-dr3-1`` in ``tests/sizing.test``: the hand analysis's G and (gA + gB) / G against the ``quad`` bench within 5 %. Later the ``range`` bench at ss 0 C.
     - ``quad-1.1`` and ``sizing-dr3-1`` built and passing; ``range`` open (``lsf:bench:range``). The hand analysis puts the top of the range at 141 Hz at ss 0 C with high capacitance.
   * - DR-4
     - At VC = 0 every quad has G = 0, the response is flat, and a search could read the sweep edge as a notch or lose its bisection bracket. A tuning loop could rest at VC = 0.
     - high
     - Searches start at 10 mV, a notch must lie inside the band and at least 20 dB below the DC gain, and the bisection fails without a sign change in its bracket. The charge pump powers up with VC mid-range.
     - A flat-response case that must fail ``range``, a bracket without a lock that must fail ``tune``, and the charge pump's start-up bench.
     - open (``lsf:case:flat_range``, ``lsf:case:no_lock_tune``, ``lsf:bench:pump``)
   * - DR-5
     - 30 x 30 um MIM units of about 1.8 pF make 20 pF eleven units, so the six capacitors are 66 units and the array with its dummy ring near 117,000 um2, not 80,000.
     - medium
     - The area budget is 200,000 um2, inside the 300,000 um2 limit.
     - The area row and an unbounded area goal for ``lsf_capmim``.
     - Goal built: ``lsf_capmim_c26_12_12_s28p7.area_um2`` is 165,926 um2, 38.3 % over its 120,000 um2 allotment since C1 rose to 26 units for the dynamic-range scaling of integrator A (``signoff run signoff/notch.toml``). The area row stays open until ``lsf_notch`` is drawn (``notch:spec:area``).
   * - DR-6
     - Model loading, long transients and six planted faults push CI past its 60 minutes on one core.
     - medium
     - Faults rebuild only what their patch touches and independent runs use separate cores.
     - The time of each full CI run, given in the closing note of each change, kept 25 % under 60 minutes on 2 cores.
     - tracked per change
   * - DR-7
     - Swapping the OTA inputs in its subcircuit line changes only the port order, so LVS of the OTA alone may pass.
     - medium
     - The fault is planted with the OTA. If the OTA's own LVS passes it, it is listed as a miss until ``lsf_notch`` exists, where it must fail LVS.
     - The swapped-input ``[[fault]]`` at the OTA and at the biquad.
     - open (``lsf:fault:swapped_ota_inputs``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 2R-1
     - In the passband integrator A swings 13/9 = 1.44 times the output, and at the notch it carries the whole 100 Hz input. A 200 mVpp differential signal at 10 Hz with equal 100 Hz interference peaks near 122 mV per side at integrator A, above the OTA's 100 mV target, before the OTA offset amplified by the quads' self-admittance is added. No bench applies both tones.
     - high
     - The OTA's swing target at integrator A will be set from 1.44 times the signal plus the interference plus the amplified offset, with the largest interference amplitude stated in the design. A two-tone transient bench at every corner will check 100 Hz rejection and 10 Hz distortion together.
     - The ``two_tone`` bench and the interference study. The OTA and the biquad are not built yet, so nothing could be simulated for this case.
     - open (``lsf:bench:two_tone``, ``lsf:study:interference``)

Review of the hand analysis
---------------------------

The hand analysis changed three things in the plan. The compensation capacitor sits in parallel with the direct pair of ``Gin``, from the same input phase, because a capacitor from the opposite phase adds to the distributed lag. The depth at the lock is 1 / sqrt(phi^2 + Qp^2 (phi + phi12)^2), because excess phase in ``G12`` also moves the zeros. The distributed capacitance counts the channel's capacitance to the well as well as to the gate. These changes were reviewed against the specification and the plan alone, with short biquad runs on the real quads and ideal amplifiers, which confirmed all three and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - R3-1
     - With 46.9 fF the least depth is 49.0 dB at ss 0 C in the biquad run, not 49.4 dB at ff 70 C as the hand analysis gives. The ff figure rests on OTA terms that are not designed yet.
     - low
     - The capacitor will be one ``cap_mim_m3_1`` of about 4.69 x 4.69 um a side, so it follows the MIM corner, and its value stays provisional until the ``ota`` bench gives the OTA terms.
     - The ``compensation`` bench at six corners against the hand analysis.
     - open (``lsf:cell:compensation_cap``, ``lsf:bench:compensation``)
   * - R3-2
     - The plan still says that only the integrator A path limits the depth. At ss 0 C without the capacitor the lock gives 44.2 dB, the best VC at 100 Hz 45.9 dB, and the plan's formula 47.5 dB.
     - medium
     - The hand analysis uses the formula with ``G12``'s phase. The Verilog-A model will carry a phase term for ``G12``.
     - The ``tune`` bench, depth at the lock and at the minimum, with the hand figure within 1 dB at ss 0 C.
     - open (``lsf:bench:tune``, ``lsf:view:veriloga``)
   * - R3-3
     - The capacitance per area is taken at each corner, but tt 27 C is not a sign-off corner, and at ss 0 C the direct device gives only 5.44 + 1.54 fF/um2. A well biased below VDD through a high impedance would also change the residual.
     - low
     - The hand analysis already reads the capacitances per corner. The lag per corner will also be read from the ``quad`` bench, and any well bias below VDD will be decoupled.
     - The ``quad`` bench with the hand figure within 10 %.
     - open (``lsf:case:quad_lag``)
   * - R3-4
     - A capacitor wired from the opposite phase still gives 40.9 dB at ss 0 C, so every row passes, and LVS passes when the schematic and the generator carry the same mistake.
     - medium
     - The swapped capacitor will be planted as a fault in the generator and schematic alike. The ``compensation`` bench gets a figure: the lock depth at ss 0 C with the capacitor must exceed the depth without it by at least 3 dB (now 4.8 dB, swapped -3.3 dB).
     - The ``compensation`` bench and its fault.
     - open (``lsf:fault:swapped_compensation``, ``lsf:bench:compensation``)
   * - R3-5
     - The capacitor moves the ss 0 C lock from 0.1688 to 0.1684 V. At the uncompensated lock voltage the compensated filter shows 46.2 dB instead of 49.0 dB.
     - low
     - The ``compensation`` bench tunes each configuration for itself.
     - The ``compensation`` bench.
     - open (``lsf:bench:compensation``)
   * - R3-6
     - The 0.2 degree allotment at integrator A assumes that ``G12`` has no excess phase. With both quads bare and equal, 40 dB allows only 0.34 degrees, and ss 0 C without the capacitor gives 44.6 dB against the 47.4 dB that the allotment meant to keep.
     - medium
     - The budget will be stated as sqrt(phi^2 + Qp^2 (phi + phi12)^2) of at most 4.2 mrad (47.4 dB), with 10 mrad for 40 dB, and phi and phi12 listed per corner.
     - The hand analysis and the ``tune`` bench at six corners.
     - open (``lsf:study:phase_budget_g12``)
   * - R3-7
     - 46.9 fF is about a 39th of an array unit, so it cannot be a unit of the array or sit in its dummy ring. Each femtofarad of unbalanced coupling moves phi by 0.003 degrees.
     - low
     - Both capacitors will be placed beside ``Gin`` with the bottom plate on the input, and the two input phases routed symmetrically past both virtual grounds.
     - The extracted ``tune`` and ``compensation`` benches.
     - open (``lsf:cell:compensation_cap``)

Review of the capacitor array and guard rings
---------------------------------------------

The layout work changed the capacitor array to 12 units of 28.7 um a capacitor, in row pairs about the centre with P and N interleaved, and put a p-tap ring on VSS and an n-well ring on VDD around every quad, with the quad's own well kept on ``W``. The review against the specification and the plan found both changes right: the unit count keeps every ratio an integer ratio, every centroid sits on the array centre, and the top of the tuning range keeps its 13 % margin. It raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - R4-1
     - Coupling in the routing channels from integrator A's outputs to integrator B's virtual grounds acts in parallel with ``G12`` and moves the zeros. About 110 fF would cost 0.32 degrees and hold the depth near 42 dB.
     - high if present
     - The extracted array was read port by port: the largest such couplings are 5.7 fF (A outputs to B's virtual grounds), 6.2 fF (outputs to A's) and 1.5 fF (inputs to A's), so no change is needed. The ``capmim`` bench now prints them, with rows of 17 fF each (about 0.05 degrees).
     - Rows ``capmim_cpl_aout_vgb``, ``capmim_cpl_out_vga`` and ``capmim_cpl_in_vga`` on the extracted array at six corners.
     - built, met (5.2, 4.7 and 5.7 fF on the array with C1 of 26 units at tt 0 C, ``signoff sim signoff/notch.toml capmim --corner tt_0``)
   * - R4-2
     - The top-plate contact strip leaves about 0.12 pF a capacitor of extracted metal4-over-metal3 coupling that the top plate shields in silicon.
     - low
     - None. It is equal on every capacitor, so ratios and pair matching stay exact, and it reads 0.6 % high.
     - ``capmim-4.1`` in ``tests/capmim.test`` (extracted against the hand value within 5 %) and the ratio rows.
     - built, met
   * - R4-3
     - If the p-tap ring sat 0.27 um from the quad's own p+ strips rather than from its well, it would lie 0.09 um from the well and break the tap-to-well spacing.
     - medium if present
     - None needed: the ring is placed around the whole quad, well included, and both DRC decks pass every quad.
     - ``signoff run signoff/notch.toml``, drc.
     - met
   * - R4-4
     - A quad well merged into the VDD ring well passes DRC, because touching wells are legal, and passes LVS of the biquad, where ``W`` meets ``VDD``.
     - low
     - LVS of each quad alone, with ``W`` and ``VDD`` as separate ports, must catch it. A 1 um bridge of n-well across the ring gap is planted, and it stays DRC-clean.
     - The ``merged_ring_well`` fault: LVS of every quad fails with W and VDD shorted, and the layout checker fails too.
     - built, caught (``signoff run signoff/notch.toml --only faults``)
   * - R4-5
     - The layout checker and the ring faults must follow the new 8 x 14 array and the rings drawn by each quad.
     - low
     - The array declares its rows, columns and pitch as cell properties, and the checker reads them.
     - ``tests/checker.test`` and the faults ``no_guard_ring``, ``ptap_ring_gap`` and ``no_dummy_ring``.
     - built, passing
   * - R4-6
     - The array was 1.6 % over its 120,000 um2 allotment, at 121,877 um2.
     - low
     - The routing channels between rows were narrowed from 5.5 to 4.4 um, within their metal rules, which brings the array to 117,802 um2.
     - The area goal of ``lsf_capmim``, and the area row of ``lsf_notch``.
     - exceeded again by the array with C1 of 26 units, at 165,926 um2 (Capacitor array and guard rings, Capacitor array); the area row open (``notch:spec:area``)
   * - R4-7
     - The second notch of the next release must keep even unit counts.
     - low
     - None needed: for example ``Gin`` and ``G21`` at 17 segments, ``G12`` at 13 and 10-unit capacitors give 104.9 Hz with the symmetry kept.
     - The band-reject pair of the next release.
     - open (``lsf:next:band_reject_pair``)

Probe of the layout checks and the tools
----------------------------------------

Small changes were planted in a copy of the design, and our own tools were used as a new user would use them. Each case below passed every check before it was mended. The faults are run by ``signoff run signoff/notch.toml --only faults``, and the tests by ``make tests``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - P-1
     - A quad's ``VSS`` label moved 3 um off the p-tap ring, onto no paint. The checker, DRC and LVS pass, because the quad's schematic has no device on ``VDD`` or ``VSS`` and LVS compares two empty nets.
     - high
     - The layout checker traces the net from every ``VSS`` and ``VDD`` label in Magic, and the whole p-tap ring, or the whole n-well ring with its n+ tap, must lie on it.
     - The ``floating_vss_label`` fault. ``chk-1.6`` to ``chk-1.11`` in ``tests/checker.test`` (label on no paint, ring without contacts, no label, swapped labels, a second label on its own pad, a stray island of tap).
     - built, caught
   * - P-2
     - The p-tap ring drawn without its licon contacts, so its labelled metal1 never reaches the tap. The checker, DRC and LVS pass.
     - high
     - As P-1.
     - The ``ptap_ring_no_licon`` fault and ``chk-1.7``.
     - built, caught
   * - P-3
     - One dummy of the array drawn 20 by 28.7 um about its centre. The checker looked at unit centres only, and DRC and LVS pass.
     - medium
     - The array declares its unit side (``lsf_unit_side``), and the checker requires every unit, dummies included, to fill exactly that square.
     - The ``narrow_dummy`` fault. ``chk-2.9`` (2 um wide), ``chk-2.10`` (0.01 um narrow), ``chk-2.12`` (a notch inside the outline) and ``chk-2.11`` (no side property).
     - built, caught
   * - P-4
     - One C1P unit drawn as a 28.4 um square puts C1P 0.17 % low. LVS allows 1 %, and the ``capmim`` bench reports ``capmim_c1_pair`` missed, but every row of our own was a stretch row, which gates nothing.
     - high
     - Every row of our own is binding now. Each guards a figure that the design builds on, and none is information only (MOS-resistor quad, Rows, and Capacitor array and guard rings, Rows).
     - The ``short_c1p_unit`` fault, now one C1P unit of 28.1 um among 26, fails ``capmim_c1_pair`` at -0.159 % at ff 0 C, against 0.158 % by hand. The checker fails it too.
     - built, caught
   * - P-5
     - ``bench/run.tcl`` read a complex figure (``0.000000e+00,1.000000e+02``) as its real part and exited 0.
     - medium
     - Every ``name = value`` line of the log must hold one finite plain real number, with only a measure's position after it, or the run fails with the figure's name. A name printed twice with different numbers fails too.
     - ``run-1.2`` to ``run-1.10`` and ``run-2.*`` in ``tests/run.test``. ngspice's ``echo`` of ``$&vector`` prints only the real part of a complex vector, so the log cannot show it (``run-1.11``, a listed miss).
     - built; echo of a complex vector a listed miss
   * - P-6
     - The generators drew W = 1000 um and W = ``0x1A``, which Tcl reads as hex 26.
     - medium
     - Sizes must be plain decimals. W is bounded at 14.585 um by LU.3, because the strip's n-tap runs along one side. The kit's continuous models bin ``pfet_01v8_lvt`` up to 1010 um, not 100 um, so LU.3 is the tighter limit.
     - ``gen-1.10`` to ``gen-1.18``, ``gen-2.2`` and ``gen-3.*`` in ``tests/layout.test``, ``ring-1.6`` in ``tests/checker.test``.
     - built, passing
   * - P-7
     - ``-process nokit`` left an empty run folder, ``make bench-quad`` left a 0-byte table after a failed run, and the Makefile's ``PDK_ROOT`` default did not reach the recipes.
     - low
     - Every option of ``bench/run.tcl`` is checked against the kit before the folder is made. Each table rule writes a ``.part`` file, moves it into place only on success and removes the old table first. The default is exported.
     - ``run-3.1`` to ``run-3.9`` and ``run-4.1`` to ``run-4.3`` in ``tests/run.test``.
     - built, passing
   * - P-8
     - ``g_seg_ns_125 = 16.42`` instead of 164.2 gave a ``sizes.tcl`` with every quad at one segment and a ``sizing.md``, written before the run failed. ``1e400`` stopped late, naming neither the file nor the line.
     - high
     - Each device data file is checked when read: G within a factor of 2 of equation 1 at every VC point, G never falling with VC, the self-admittance never below G, and 2 gA flat over VC. A number past a double is refused with its file and line, and a failed run writes no output and removes older ones.
     - ``sizing-7.1`` to ``sizing-7.8`` and ``sizing-8.1`` to ``sizing-8.11`` in ``tests/sizing.test``, ``devicedata-2.1`` in ``tests/devicedata.test``.
     - built, passing

Review of the design point
--------------------------

The plan's second round (cases DR2-1 to DR2-5 in the plan's review record) found that the first design point, VCM = 0.9 V with the resistor wells on VDD and equal capacitors, could not serve the top of the tuning range, the quads' linearity under signal and the OTA's headroom at once. We answered with a new point: VCM stays 0.9 V, the resistor wells move to VCM, and integrator A is scaled by k = 6/13 (``G12`` of 6 segments, C1 of 26 units). The cases of that round are below in our words, with what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR2-1
     - OTA B's offset was left out of integrator A's swing. It reaches A's output with (1 + GQ / G12) (gA + gB) / G, 16.1 at ff 0 C beside OTA A's 19.1.
     - high
     - The hand analysis counts both offsets in quadrature and OTA B's own output need (Hand sizing, Swing of integrator A). With the scaling and the wells on VCM the gains at ff 0 C are 9.9 and 12.4.
     - ``linearity-8.2`` in ``tests/linearity.test``: both gains at tt 27 C against the biquad study bench within 5 % (0.2 to 0.3 % apart), and ``linearity-8.7``: integrator A's shares of the output and the input against the study. The ``ota`` bench for the offset itself.
     - built, passing; offset open (``lsf:bench:ota``)
   * - DR2-2
     - At the ss 0 C lock the cross pair had about 62 mV of overdrive against the 72 mV a side that ``G12`` carries at 10 Hz, so the notch moved about 2 % under a 200 mVpp signal (31.4 dB in the study).
     - high
     - Wells on VCM (cross overdrive 160 mV at ss 0 C) and k = 6/13 (``G12`` carries 33 mV a side). The hand analysis checks each quad's signal swing a side against half its cross overdrive (worst 0.38 at sf 0 C) and the depth with the signal (worst 44.3 dB at sf 0 C).
     - The sizing's check rows, which stop ``make sizing`` and so CI when they fail; ``linearity-8.3`` (hand against the study at ss 0 C and sf 0 C within 3 dB). The study bench: 51.0 dB at ss 0 C, 43.9 dB at sf 0 C (``bench/biquad_study.sp``).
     - built, passing; ``two_tone`` open (``lsf:bench:two_tone``)
   * - DR2-3
     - VCM = 1.0 V leaves the OTA's input pair no drain margin at sf 0 C unless a level shift is added.
     - high
     - VCM stays 0.9 V. The OTA's headroom model covers sf and fs at 0 and 70 C and the low supply (OTA requirements and the design point, Headroom).
     - ``tests/ota_model.test`` and the ``otadata`` runs.
     - see Headroom
   * - DR2-4
     - The 10 Hz signal moves G at 20 Hz, and retuning removes only the mean, leaving sidebands at 80 and 120 Hz.
     - medium to high
     - The study bench reports the residue at 80, 100 and 120 Hz from runs with and without the pilot. At the chosen point the worst sideband is 46.4 dB down at sf 0 C.
     - The ``two_tone`` bench of the biquad.
     - open (``lsf:bench:two_tone``)
   * - DR2-5
     - The distributed residual was said to follow channel charge, where the first-order term follows the incremental capacitance.
     - none
     - Not a fault: the device data takes each device's capacitance by a small-signal AC at its own bias. Hand sizing now says incremental capacitance.
     - The distributed-lag case against the ``quad`` bench.
     - open (``lsf:case:quad_lag``)

The change was reviewed against the specification and the plan alone, with small runs of the reviewer's own (device stacks, a quad swept by ±300 mV, the biquad with ideal and one-pole amplifiers, the OTA's device operating points and the kit's diode models). It confirmed that H(s) is unchanged, that the gain lead falls by k while the bandwidth lag does not move, that the tuning range runs from 6 to 12 Hz up to 170 to 421 Hz at every corner, and that the input pair keeps 179 mV of VDS at sf 0 C. Phase margins, the CMFB loop, a transistor-level OTA in the biquad, mismatch, extraction and THD were not checked.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR3-1
     - ``Gin`` now limits the depth under signal. At sf 0 C it makes 71 % of the notch shift, so even a linear ``G12`` would leave 44.5 dB. With a 100 mVpp pilot its peak swing is 0.57 of its cross overdrive, and 20 mV less VCM gives 39.6 dB.
     - high
     - No lever of this release meets it with a wide margin: k cannot help, because ``Gin`` carries the input, 10 segments give 43.1 dB and push (gA + gB) / G to 9.95, and VCM = 0.95 V (46.9 dB) needs the level shift of DR2-3. We keep VCM = 0.9 V and list the thin margin with its best figure, 43.9 dB in the study at sf 0 C with ideal amplifiers.
     - ``linearity-8.3`` and the ``two_tone`` bench at every corner; sf 0 C is a crossing.
     - open (``lsf:study:two_tone_sf_0``)
   * - DR3-2
     - The kit's sf section moves the lvt pfet's threshold by -0.149 V against -0.090 V for ss, so sf is the slowest corner for the resistors. With the wells on VDD the top of the range at sf 0 C with high MIM was 122 Hz.
     - high
     - The wells on VCM take it to 170 Hz. The hand analysis runs sf 0 C and fs 0 C beside the six corners, and the ``quad`` bench at sf 0 C gives 23.9 nS against the 17.5 nS that high MIM needs.
     - Hand sizing, Tuning range; MOS-resistor quad, Results.
     - met
   * - DR3-3
     - The plan's 46.9 fF now overcompensates at tt, ff and fs (51.0 dB at ff 0 C with ideal amplifiers). 33 fF would keep 54.3 dB everywhere with ideal amplifiers.
     - medium
     - The hand analysis picks no capacitor at this point (48.6 dB least, sf 0 C). We keep none until the real OTA is known, because an OTA short of gain adds lead at ff, which a capacitor's lead joins (46.8 dB at ff with 33 fF and a 68 dB OTA), while without a capacitor that lead offsets the lag at ss and sf.
     - The ``compensation`` bench and the pick on the real OTA.
     - open (``lsf:study:compensation_margin``, ``lsf:cell:compensation_cap``)
   * - DR3-4
     - The wells on VCM raise (gA + gB) / G at the lock (4.83 at tt 27 C, 7.42 at ff 0 C), and with it the offset gains, the output's 2 (gA + gB) / G and the quads' noise (about 82 uVrms).
     - medium
     - The hand analysis takes the ratio at each corner's lock for the swing, offset and noise budgets. Quad noise is 81.0 uVrms at ff 70 C against the 70 uVrms allotment, with 100 uVrms the limit.
     - Hand sizing, Swing of integrator A and Noise; the ``noise`` bench.
     - open (``lsf:budget:quad_noise``, ``lsf:bench:noise``)
   * - DR3-5
     - The OTA candidate gives about 67 dB: the 40/1 um driver has 370 nS of gds against 13.3 uS of gm, so the second stage gives about 27 dB. The least that the budget takes is 65.9 dB.
     - medium
     - The OTA's second stage gets more output resistance while the sf 0 C drain margin is kept, and its bench is loaded by the 6-segment ``G12``.
     - The ``ota`` bench at every corner.
     - open (``lsf:bench:ota``)
   * - DR3-6
     - The quads' wells put about 0.5 nA (70 C) and 2.5 pF on the VCM pin, which the pin table lists as carrying no DC load. If VCM comes up after VDD or sags, the p+ junctions of all 164 segments conduct into their wells.
     - medium
     - The leakage, the capacitance and the rule that VCM must come up with VDD go into the biquad's pin table. The ``startup`` bench gets a case with VCM ramping late through a source impedance.
     - The ``startup`` bench.
     - open (``lsf:case:vcm_late``)
   * - DR3-7
     - The array grows by about 34,000 um2 by hand; the drawn array is 165,926 um2 against its 120,000 um2 allotment.
     - low
     - The block's estimate becomes about 246,000 um2 (array 165,926, quads, OTAs and routing as allotted), inside the 300,000 um2 limit. The area row holds the drawn biquad.
     - The ``area`` row on the ``lsf_notch`` layout.
     - open (``notch:spec:area``)
   * - DR3-8
     - OTA offset at ``G12``'s odd-order term moves G at 10 Hz, which puts sidebands at 90 and 110 Hz, about 56 dB down at sf 0 C at 3 sigma.
     - low
     - The ``two_tone`` bench reports the residue from 70 to 130 Hz.
     - The ``two_tone`` bench.
     - open (``lsf:bench:two_tone``)

Review of the OTA
-----------------

The OTA's schematic was reviewed as an architecture change by a helper that saw only the specification, the plan, the plan's review, the change's description and the first netlist (the 20/4 um standard-threshold pair, 2/8 um units, 10 um nulling resistors). The reviewer ran the OTA alone in test circuits of its own: loaded loops with 5 MOhm and 2 pF a side at five processes, 0, 27 and 70 C and 1.2 and 1.14 V, noise, swing, 400 mismatch samples at tt 27 C, start-up from a dead state, and three variants. It did not simulate the biquad, layout, extraction or mismatch at other corners. The cases are below in our words, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR4-1
     - A0 is 68.8 dB at fs 70 C and 66.8 dB there at 1.14 V (reviewer's load), 71.3 dB at ff 70 C 1.14 V; the plan aims at 80 dB and no corner reaches it. The first-stage output sits one driver VSG (0.19 to 0.61 V) below VDD, so at fs 70 C the loads keep 195 mV and at sf 0 C 1.14 V the pair 182 mV.
     - high
     - The row asks 70 dB, 4 dB above the 65.9 dB that the gain lead needs at ff 0 C (Hand sizing), and the hand analysis now budgets the phase with the bench's A0 and crossover at every corner. With the extracted quads and array the least locked figure is 73.3 dB (ff 70 C). fs 70 C gives 69.0 dB, where the quads' self-admittance of 5.7 G lets the lead stay in its allotment down to about 64 dB. A level shift between the stages, inside the 3 uA, is the lever left; a seventh sink pair gave +1.0 to 1.6 dB and was not taken.
     - ``ota_a0`` on ``bench/ota.sp`` at the six corners; the crossing runs in OTA, Figures per corner.
     - open at the crossing (``lsf:crossing:ota_a0_fs_70``)
   * - DR4-2
     - The 20/4 um standard-threshold pair's flicker noise is 2.55 times an lvt pair's of the same area; input noise is 5.8 to 6.4 uVrms from 10 to 110 Hz, which scales to about 115 uVrms at the output against the plan's 40 uVrms of OTA flicker.
     - high
     - The pair is now 40/8 um a side (4 times the area). The bench measures OTA A's own noise at the filter's output: 15.2 to 46.5 uVrms at the six corners, over half of the 40 uVrms allotment in power at tt 70 C, ff 0 C and ff 70 C. The quads' self-admittance sets the noise gain (14.7 at ff 70 C), as it sets the quads' own noise (``lsf:budget:quad_noise``).
     - ``ota_noise_out`` (information, as the specification's noise row is) on ``bench/ota.sp``; ``ota-1.9`` and ``ota-1.11`` in ``tests/ota.test``; the ``noise`` bench of the biquad.
     - open (``lsf:budget:ota_noise``)
   * - DR4-3
     - Integrator A's swing at 20 % gain loss is 116 to 130 mV a side at 1.2 V and 74 to 84 mV at 1.14 V (reviewer's load); the need of signal, offsets and 3 sigma common-mode error is about 78 mV before the interference, which the plan does not state.
     - high
     - ``bench/ota_swing.sp`` measures the swing a side at 20 % gain loss and at 1 % HD3 in the biquad. With the measured offset (0.46 mV sigma) the need is 78.3 mV at ff 0 C, and 88 mV with the common-mode row's 10 mV. The rows ask 90 mV, and the six corners give 102.6 mV or more. sf 0 C gives 86.3 mV, which is 17 mV over its own need. At 1.14 V, ss 0 C gives 67.6 mV and ff 70 C 74.6 mV, short of their own needs of about 70 and 83 mV. The interference is the design's largest, equal to the largest signal (OTA, Output swing). More room for the driver, or integrator A scaled further, is the lever.
     - ``bench/ota_swing.sp``; the ``two_tone`` bench of the biquad.
     - open at the low-supply crossings (``lsf:crossing:ota_swing_low_supply``)
   * - DR4-4
     - The output common mode moves 2.3 mV for each 1 % of ratio error between the tail and the loads' current; 200 samples at tt 27 C gave 5.1 mV mean and 5.7 mV sigma, up to 20 mV.
     - medium
     - The bias is now on 4/16 um units (``lsf_mirror_n_w4_l16_a1_b2``): 3.6 mV sigma and 4.7 mV mean in 50 fixed-seed samples at tt 27 C (scratch run, deck not kept). Stronger sense devices would cut the sigma to 2.0 to 2.7 mV but cost the common-mode loop 15 degrees at ff 70 C, so they were not taken. The nominal error is 3.5 to 8.0 mV at every corner and crossing.
     - ``ota_cm_error`` on ``bench/ota.sp`` (within 10 mV); ``ota_offset_sigma`` samples the input offset only
     - built, passing nominally
   * - DR4-5
     - Margins are thin at the low-capacitance corners: 57.6 degrees differential and 59.0 to 61.7 common-mode at ff 70 C (reviewer's load); the bench with two injections found 57.9 degrees there.
     - medium
     - The nulling resistors grew from 10 to 26 um, which puts the Miller zero in the left half plane: 69.9 degrees differential and 66.0 common-mode at ff 70 C with the extracted quads and array, and no margin under 66 degrees at any corner or crossing.
     - ``ota_pm_dm`` and ``ota_pm_cm`` on ``bench/ota.sp``; ``ota-1.3`` refuses the hand estimate with the resistor doubled or halved.
     - built, passing
   * - DR4-6
     - In a unity-gain buffer the input common mode follows the output, and the tail's finite output resistance closes a positive common-mode loop, so a loop broken at the sense gates reads wrongly.
     - low
     - The bench measures the common-mode loop in integrator A, with the virtual grounds' common mode held by the quads, from the OTA's VCM pin (T = H / (1 - H)); the hand estimate agrees within 11 % (crossover).
     - ``ota-1.5`` and ``ota-1.6`` in ``tests/ota.test``.
     - built, passing
   * - DR4-7
     - The start-up circuit is worth keeping: from a dead state (first-stage outputs at VDD, outputs and virtual grounds at VSS) it recovers in 10 to 12 us, against 1.3 to 3.1 ms without it. It triggers only below 0.38 to 0.55 V on both outputs, and leaks 2.6 pA or less onto the first-stage outputs.
     - low
     - Kept. ``bench/ota_startup.sp`` starts integrator A from VSS, VDD, the drivers off, a supply ramp and held inputs, with ``.ic`` on the inner nodes; every start ends at the operating point within 31 us (101 us from the ramp). Removing the detectors fails every start (299 mV); removing the pull-downs is caught only by the drivers-off start's settling (0.34 to 2.47 ms against 0.1 ms), because ``Gin`` and ``G21`` pull the virtual grounds up in this circuit. Detector threshold and leakage were not measured here.
     - ``bench/ota_startup.sp``.
     - built, passing; faults ``ota_startup_stuck`` and ``ota_no_startup`` caught
   * - DR4-8
     - The standard-threshold pair is justified (sf 0 C: 74.7 against 67.7 dB, 72.1 against 54.3 dB at 1.14 V), but the plan names ``nfet_01v8_lvt``; the sense device keeps only 40 mV at sf 0 C 1.14 V. Reopened: the specification's transistor list holds ``nfet_01v8_lvt``, ``pfet_01v8_lvt`` and ``nfet_03v3_nvt`` only, so the ``nfet_01v8`` pair and start-up devices fail it whatever the plan's text.
     - medium
     - ``lsf_ota`` moved onto the listed transistors: an ``nfet_01v8_lvt`` pair of 10/20 um a side (``lsf_diffpair_w2p5_l20_f4``), 100/6 um drivers, 32 um nulling resistors and ``nfet_01v8_lvt`` start-up devices, chosen from a sweep of pair geometry, driver and resistor (OTA, The move to the listed transistors). The ``svt`` flavour, its cells and netlists are gone. Every OTA row holds at the six corners on the schematic with the extracted quads and array; A0 at fs 70 C (69.3 dB) and the swing at sf 0 C and at 1.14 V stay listed.
     - ``tests/devices.test`` (every netlist under ``netlist/`` against the list, with ``nfet_01v8`` and ``nokit_fet`` cases that fail); ``signoff run signoff/notch.toml --only spec`` at the six corners; ``bench/ota.sp``, ``bench/ota_swing.sp`` and ``bench/ota_margins.sp`` at every crossing outside CI.
     - built, passing; ``lsf:crossing:ota_a0_fs_70``, ``lsf:crossing:ota_swing_sf_0`` and ``lsf:crossing:ota_swing_low_supply`` listed
   * - DR4-9
     - Area: about 3,400 um2 of gate and 3,200 um2 of MIM a side of the supply; with wells and rings 10,000 to 15,000 um2 an OTA against 10,000 allotted.
     - low
     - The layout of the next step measures it against the allotment; the 300,000 um2 limit has room.
     - The ``area`` row and the OTA layout.
     - open (``lsf:cell:lsf_ota``)
   * - DR4-10
     - The change's table left out tt 0 C, tt 70 C and ss 0 C at 1.14 V.
     - low
     - The bench runs at the six corners in signoff and at every crossing outside CI (OTA, Figures per corner).
     - ``bench/ota.sp``.
     - built, passing

Fifth round: the all-lvt OTA, one operating-point start and the CI budget
--------------------------------------------------------------------------

The plan's fifth round (cases DR5-1 to DR5-6 in the plan's review record) followed the move of ``lsf_ota`` onto the specification's transistors. The cases are below in our words, with what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR5-1
     - On a 2-core machine the CI allotments add to more than the 45 minutes kept, before any biquad bench, mismatch sample or biquad fault; each offset sample under signoff swept the supply before its one operating point, about 80 s a sample.
     - high
     - Every OTA deck takes the circuit from ``bench/biquad.inc``, the lock from ``bench/lock.inc`` and a checked operating point from ``bench/oppoint.inc``, from starting guesses instead of a supply sweep. signoff's spec check fell from 432 to 59 s and its faults from 266 to 93 s (``signoff run signoff/notch.toml --only rebuilt,spec,faults`` on this 8-core machine), one offset sample takes about 1 s of CPU, and the tests run one file a process in parallel (4.5 minutes wall, bounded by ``ota_large.test``). The same 10 offset samples agree with the supply-sweep start within 1 nV under signoff.
     - The CI time budget in the README: a clean-clone ``.ci/run`` pinned to two cores took 722 s (spec 187 s, faults 126 s, tests 265 s), and the biquad's benches, 40 samples and faults are estimated at about 21 minutes more.
     - built; the biquad decks take the includes when they are written
   * - DR5-2
     - A start-up bench that begins at the working state passes with a stuck common-mode loop or a dead start-up branch.
     - medium
     - ``bench/ota_startup.sp`` takes the lock from the include but not the operating point, and starts from ``.ic`` at each rail, from the drivers off, from a supply ramp and with the inputs held low, at every corner. It keeps ``.ic`` without ``uic``, because ``uic`` starts the kit's devices from inconsistent charges and throws the quads' inner nodes to about -119 V in the first step; the held ``.ic`` still starts every node at its rail.
     - The faults ``ota_startup_stuck`` and ``ota_no_startup`` fail it in signoff; the biquad's ``startup`` bench is not built yet.
     - OTA built and passing; biquad open (``lsf:bench:startup``)
   * - DR5-3
     - The chosen point's biquad figures came from a study with the standard-threshold pair, and the all-lvt OTA swings less at sf 0 C than that corner needs.
     - medium
     - Integrator A's swing margin is recomputed per corner and crossing with the built OTA's swing at 20 % gain loss and its measured offset (0.675 mV sigma at sf 0 C, 100 samples), against the signal, the largest interference and 3 sigma of both OTAs' offsets (OTA, Start-up, swing and offset). The six corners keep 28 mV or more; sf 0 C gives 62.0 against 73.0 mV, and the two 1.14 V runs miss by 11 and 16 mV. The swing rows rise from 90 to 99 mV with the larger offset.
     - ``ota_swing_gain_loss`` and ``ota_swing_hd3`` at 99 mV in signoff; ``bench/ota_swing.sp`` at every crossing outside CI.
     - six corners passing; ``lsf:crossing:ota_swing_sf_0`` and ``lsf:crossing:ota_swing_low_supply`` listed
   * - DR5-4
     - With no compensation capacitor the ``compensation`` bench compares a netlist with itself, and the opposite-phase fault has nothing to change.
     - medium
     - The hand analysis picks the capacitor pair that gives the largest least depth over the corners, and none only when that rounds to 0 fF or gains under 1 dB. With ``lsf_ota`` it is 15.4 fF beside ``Gin``'s direct pair, from the same phase, for a least depth of 53.1 dB against 50.0 without (Hand sizing, Compensation).
     - ``sizing-3.11`` to ``sizing-3.16`` in ``tests/sizing.test``; ``make sizing``; the ``compensation`` bench and the ``swapped_compensation`` fault later.
     - pick built and passing; bench and fault open (``lsf:bench:compensation``, ``lsf:fault:swapped_compensation``)
   * - DR5-5
     - With the wells on VCM and VCM late, the input segments' ends forward-bias into the wells.
     - low
     - The start-up bench gets the VCM-late case on the extracted biquad, and the power-up order is stated.
     - The biquad's ``startup`` bench.
     - open (``lsf:case:vcm_late``)
   * - DR5-6
     - The plan's area budget still allotted 200,000 um2.
     - low
     - The plan's own text; our area row is the specification's 0.3 mm2, and the biquad's floorplan is measured against it.
     - The ``area`` row on the drawn biquad.
     - open (``notch:spec:area``)

Review of the OTA on the listed transistors
-------------------------------------------

The move of ``lsf_ota`` onto the listed transistors was reviewed as an architecture change by a helper that saw only the specification, the plan, the plan's review record and the before and after netlists. It ran the OTA loaded as integrator A in a test circuit of its own (a real ``G12`` quad, C1 and a copy of the virtual ground) at the six corners, sf 0 C and fs 70 C, four of them at 1.14 V, with 40 mismatch samples a version at tt 27 C and sf 0 C, 54 start-up transients and two trial fixes. It did not run extracted netlists, the biquad with two real OTAs, depth, THD, supply ramps or the VCM-late case. Its A0 agrees with ours within 0.15 dB at ff 70 C and fs 70 C. It found no leakage from the lvt start-up devices that matters (4.9 pA at ff 70 C), every start-up reached the working state, and both margins and the supply stayed inside their rows. The cases are below in our words.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 20 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR6-1
     - The lvt pair's larger mismatch raises the offset (0.57 to 0.78 mV sigma at tt 27 C in the reviewer's circuit; 0.45 to 0.66 mV in ours at tt 0 C), so integrator A's swing need rises past what the OTA swings at sf 0 C and at 1.14 V.
     - high
     - The need is recomputed with the measured 0.675 mV, and the swing rows rise from 90 to 99 mV (OTA, Start-up, swing and offset). The six corners keep 28 mV or more. The reviewer's lever, two 2.5/20 um devices in series a finger (0.63 mV in its circuit), needs a series-finger pair generator and is the next step.
     - ``ota_swing_gain_loss`` and ``ota_swing_hd3`` at 99 mV; ``bench/ota_swing.sp`` at every crossing outside CI.
     - six corners passing; ``lsf:crossing:ota_swing_sf_0``, ``lsf:crossing:ota_swing_low_supply`` and ``lsf:crossing:ota_sf_0_low_supply`` listed
   * - DR6-2
     - At sf 0 C and 1.14 V the pair's drain room closes: the lvt pair's common source sits higher and the 100/6 um driver sets the first-stage output lower. Our bench gives 68 mV of VDS - VDSAT on the pair, A0 68.3 dB and 29.3 mV of swing at 20 % gain loss there. With VCM 20 mV high the reviewer's circuit lost a further 4 dB.
     - medium
     - Listed with its figures. A wider driver gives the pair its room back but costs A0 at fs 70 C (200/6 um: 65.2 dB in the reviewer's circuit); the series-finger pair gave 71.1 dB there in the reviewer's circuit and is the next step. VCM's own tolerance is not in the specification, and the run at VCM + 20 mV was not repeated here.
     - ``bench/ota.sp``, ``bench/ota_swing.sp`` and ``bench/ota_margins.sp`` at sf 0 C, 1.14 V, outside CI.
     - listed (``lsf:crossing:ota_sf_0_low_supply``)
   * - DR6-3
     - A0 at ff 70 C falls from 73.3 to 72.0 dB, close to the least A0 that the phase budget needs, and the crossover falls by about 7 %.
     - low
     - The compensation pick was redone on this OTA's loaded A0 and crossover (15.4 fF, least depth 53.1 dB; Hand sizing, Compensation).
     - ``make sizing`` from ``make otabench``.
     - built, passing
   * - DR6-4
     - The built pair (4 x 2.5/20 um, 200 um2 a side) is not the study's (4 x 5/16 um), and OTA A's 33 uVrms at ff 70 C leaves little of the 40 uVrms OTA allotment for OTA B.
     - low
     - The OTA page gives the built sizes and the lever sweep that chose them. OTA B's share is measured once the biquad has two real OTAs.
     - The biquad's ``noise`` bench.
     - open (``lsf:budget:ota_noise``, ``lsf:bench:noise``)
   * - DR6-5
     - A two-OTA biquad run outside the project: as integrator B, the common-mode margin falls under 60 degrees at tt and ff.
     - low
     - No specification row sets a margin; documents claim integrator A only.
     - nothing; not repeated here
     - open
