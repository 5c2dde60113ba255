Design review
=============

The plan's design review has twenty-three findings from three rounds, and
each of them changed the plan. The first round (DR-1 to DR-9) was held before any
design work. The second (DR-10 to DR-14) reviewed the revised plan once the
primitives and the neuron's schematic had landed, and it deals with the bias
cell, the hold plates and the column rows. The third (DR-15 to DR-23)
followed the neuron's first extracted sign-off. This note keeps every finding with
the check that covers it. Where the check belongs to a part that is not built
yet, the last column names that part.

The project builds five primitives of release 0.1 (``pair``, ``mirror``,
``guard_ring``, ``cmim_plate`` and ``strap_row``). Sign-off runs DRC, LVS and
RC extraction on 19 cells made from them and on the neuron ``lif``
(``signoff run signoff/lif.toml``). The ``mirror_match`` bench prints the
extracted mirrors' errors as stretch rows that gate nothing, and the neuron's
benches run on its extracted layout.

A second review raised three cases against parts that are not built yet. They
are listed after the findings, each with the rule that its part must keep.

Findings of the plan's design review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 12 26 20

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-1 wildcard open item hides a regression
     - Trip, kick, rest current and footprint are met while the rheobase is
       still open. A later change drops the kick to 88 mV at ``ff_hot``. A
       single ``lif:spec:*`` row in the open items would absorb that miss, and
       sign-off would end ``SIGNOFF OPEN`` with exit 0 while CI stays green.
     - Breaks sign-off, because a met row must fail CI when it regresses.
     - The open items carry exactly one row for each open specification row
       and each fault, and no wildcard. A row is removed in the commit that
       meets it, and the locked list is narrowed at each review.
     - The locked list of open items, with one row per open specification
       row and per fault and no wildcard. Sign-off's lock comparison refuses
       any row that is not on that list. No test of our own is written,
       because it would only test sign-off's pending logic.
   * - DR-2 hold nodes charged from ``VDD`` clamp the membrane when hot
     - At ff and 85 °C with no input, a PMOS charger from ``VDD`` (W 0.15 um,
       L 1 um) lets the refractory node settle at 0.77 V. The reset then sinks
       32 uA and the neuron never fires, which puts the rheobase in the
       microamps. Gating the charger from the first inverter's output still
       gave no spike at 0.5, 1 or 3 nA.
     - Blocks the rheobase row at the hot corners. Loses the refractory and
       adaptation stretch rows.
     - The refractory and adaptation nodes are charged from ``SPIKE`` alone.
       They discharge through a current-referenced path (a PMOS or a biased
       device). The reset length (its width stays 2 um) and the sink gate set
       the node capacitance, and gate tunnelling is counted in the budget. The
       rest and rheobase benches do not force either node.
     - The neuron charges both nodes through NMOS diodes from ``SPIKE``. A
       PMOS charger from ``SPIKE`` was tried first and its n-well junction to
       ``VDD`` still lifted the nodes to 0.38 V and 0.43 V at ``ss_cold``. The
       rest bench prints both node voltages on the schematic (under 0.2 mV
       above ``VSS`` at every corner). The ``firing`` bench counts the spikes
       within 100 ms of a 1 nA step for our own row ``keeps_firing`` (at least
       five), and the schematic gives 7 at ``ss_cold`` to 24 at ``ff_hot``.
       The extracted layout gives 9 at ``ss_cold``, and the row is binding. The
       first wording (a second spike within 15 ms) missed a correct cell at
       ``ss_cold`` and is no longer run.
   * - DR-3 rheobase bench measures the reset current
     - With ``VMEM`` held at the trip level (``SPIKE`` at VDD/2) the bench reads
       1.0 uA, because the inverter chain is at mid-rail and the reset is on.
       Only 0.8 mV lower it reads 0.22 nA.
     - Blocks the rheobase row at every corner.
     - The rheobase is taken as the largest DC sink current on ``VMEM`` over a
       sweep from its rest level to the point where ``SPIKE`` first exceeds
       0.1·VDD. Transients at 0.9 times that current (no spike) and 1.1 times
       (a spike within 250 ms) confirm it.
     - The rheobase bench follows this method. Its sweep also stops where the
       gain from ``IIN`` to ``SPIKE`` reaches (Cmem + Cfb)/Cfb, because past
       that point the reset holds up the DC sweep at the hot corners. Its
       confirmations take 2 us steps, at which the first spike at 1.1 times
       moves by under 1% when the step is halved, and a run that ends before
       its 250 ms fails. It prints 325 pA at typical on the schematic, and
       5.6 nA with the leak
       widened to 5 um (the ``leak_widened`` fault is planted with the
       neuron's layout).
   * - DR-4 long channels and large gates raise the rest current
     - Inverters of W 0.5 um and L 2 um draw 6.75 nA at ff and 85 °C, over the
       5 nA row. In this kit an off NMOS leaks more as it gets longer (W 0.5 um,
       Vgs 0, Vds 1.0 V at ff and 85 °C gives 0.72 nA at L 0.13 um and 6.4 nA
       at L 0.5 um). A gate held at ``VDD`` also tunnels (W 2 um, L 1 um at
       1.2 V draws 0.98 nA at tt and 27 °C and 5.3 nA at ff and 85 °C).
     - Blocks the rest current row at ``ff_hot``.
     - NMOS devices that are off at rest get minimum length, PMOS devices may
       be long, and every gate at ``VDD`` at rest gets the least area that
       works. The sizing script adds the off current and tunnelling of every
       device at ff and 85 °C and compares the sum with 5 nA.
     - ``python3 -m sugartile.sizing lif`` sums 1.55 nA at ``ff_hot`` against
       5 nA. The rest bench counts each source's current once and prints
       1.62 nA there on the schematic, of which ``VREST`` sinks 0.88 nA. The
       comparison on the extracted cell comes with the layout.
   * - DR-5 energy hand check cannot pass and the energy row is out of reach
     - At 1 nA and typical the reduced cell spends 104 pJ per spike (41 pJ to
       342 pJ over the corners), nearly all of it crowbar current in the first
       inverter while the membrane ramps slowly. Comparing 7.2 pJ with that
       energy within a factor of 2 fails CI. The check could not run at all if
       sizing read a report before sign-off had produced it.
     - Breaks CI. The 10 pJ stretch row cannot be met as planned.
     - The 7.2 pJ is compared with ½·C·VDD², where C is the ``cap_cmim``
       capacitance on ``VMEM`` in the extracted netlist. The energy per spike
       gets its own hand model (crowbar charge from a DC sweep, plus Cfb·VDD,
       plus rest current over the interval). Both comparisons run after
       ``signoff run`` and read its ``report.json``. If three attempts miss,
       the energy row is recorded as unmet with its analysis.
     - The sizing script computes 7.2 pJ from the parameters and from the
       drawn plates. The comparisons with the extracted netlist and the energy
       bench come with the layout and the energy bench (release 0.1), with a
       patch that doubles ``Cmem`` and must fail the ½·C·VDD² comparison.
   * - DR-6 ABBA end dummies sit on drain diffusion
     - With one finger per device (A B B A) and a dummy at each end, ``DA`` lies
       next to both dummies. A dummy tied to a rail is then an off NMOS from
       ``DA`` to that rail. LVS reports it as an extra device, and it leaks
       about 3.9 nA into ``DA`` at ff and 85 °C.
     - Breaks LVS of ``pair``, ``mirror`` and every cell built from them.
     - Each device gets an even finger count (A A B B B B A A). Both ends of
       the diffusion are then source, and the dummies are fully shorted. A
       diffusion break before the dummy is the alternative.
     - The ``pair`` and ``mirror`` tilers place an even finger count per
       device, and the netlister rejects an odd count (unit tests). Sign-off
       runs LVS of both listed sizes of ``pair`` and ``mirror``. The
       ``mirror_match`` bench at ``ff_hot`` prints the output error against
       10%, as a stretch row. The dummies pass LVS, but the 10% is missed: the
       PMOS bias mirror gives 16.7% at ``ff_hot`` and the NMOS mirrors miss at
       every corner, from drain-induced barrier lowering and from off current
       near or above 300 pA at the hot corners (``doc/mirror_match.md``).
   * - DR-7 a mis-sized pull-down does not stop the 6T write
     - Pull-downs 10 um wide, or 0.15 um wide and 1, 3 or 10 um long, still
       allow both writes at tt and 27 °C, ss at 0 and 85 °C and ff at 0 and
       85 °C. The only failures are read upsets with the 3 um and 10 um long
       pull-downs at ff and 85 °C. A 2 um pull-up (ten times the access
       width) blocks the write at all five corners.
     - Costs release 0.2, because the ``pulldown`` fault as first worded would
       not be caught.
     - The cell is not weakened. The ``pulldown`` patch mis-sizes the
       pull-down so that a read upsets the bit, and states this. The write and
       read test reads every weight, so an upset fails it. If no mis-size
       fails at any corner, the fault stays listed as a miss with this
       analysis. A ``pullup`` case is added beside it for the unwritable cell.
     - Comes with the synapse cell and the ``write_read`` test (release 0.2),
       run with each patch at every corner.
   * - DR-8 more than 23 neurons break the MIM area rule
     - A 9x24 array holds about 175,900 um² of MIM, above the 174,800 um² per
       chip that MIM.gR allows. Sign-off runs the DRC deck with that rule.
     - Costs the larger arrays after release 0.2.
     - The compiler refuses more than 23 neurons in one layout with a clear
       message, and the datasheet states the limit. Arrays grow in rows.
     - Comes with the array compiler (release 0.2). Its tests build 23 and 24
       columns, and one DRC run is made on a row of 24 neurons.
   * - DR-9 CI does not fit 60 minutes on 2 cores at release 0.2
     - Sign-off of ``lif`` and ``synapse_array`` on a 2-core machine is
       estimated at 60 to 165 CPU minutes. The ``lif`` run takes 30 to 45, the
       ``write_read`` test 7 to 8, the pull-down fault 7 to 8, two extracted
       columns 7 to 11 (35 to 53 with all ten patterns) and array DRC, LVS and
       PEX about 5.
     - Breaks CI.
     - Under ``taskset -c 0,1`` the ``lif`` run is held to 20 minutes and
       ``synapse_array`` to 25 minutes. Every transient is bounded by a step
       count. The two extracted columns apply their own pattern and the other
       column's, with at least 0.1 pC per input pulse and at most five output
       spikes. Write and read uses two short patterns over all 90 bits. Each
       primitive is listed at the sizes that the neuron uses plus one more,
       and CI prints the time of each check.
     - Comes with the lif benches (release 0.1) and the ``synapse_array``
       benches (release 0.2). Every closing note that changes a bench gives
       the per-check times of a ``taskset -c 0,1`` run.

Findings of the review of the revision
--------------------------------------

The revised plan added the transistor-level bias cell ``leak_bias``,
``cap_cmim`` hold plates on the refractory and adaptation nodes, and the
column rows. Its review ran short ngspice decks on single devices and on the
first inverter, on the schematic only. The figures marked as estimates were
not simulated.

.. list-table::
   :header-rows: 1
   :widths: 14 28 12 26 20

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-10 a bias cell that never starts turns the leak off
     - A self-biased reference has a second stable state in which no current
       flows. If it stays there, ``VBLEAK`` sits at ``VSS`` and the leak
       carries only 0.006 pA at ``ss_cold`` to 7.1 pA at ``ff_hot``, so the
       rheobase is under 100 pA at every corner. With ``VRFR`` at ``VSS`` a
       2 pF hold plate drains through about 0.57 pA at ``ss_cold`` and the
       reset stays on for about 0.9 s. A start-up device left at Vgs 0 still
       passes 460 pA (minimum NMOS) or 561 pA (minimum PMOS) at ``ff_hot``,
       which is more than the 300 pA reference.
     - Blocks the rheobase row at every corner, and the refractory hold,
       whenever the reference fails to start. A start-up device that stays on
       swamps the reference it serves.
     - The bias cell gets a start-up circuit that pulls the core out of its
       zero-current state and then lets go of it. Its leftover current is
       budgeted against the reference.
     - Met. The start-up bench (``benches/startup.sp``) on the extracted
       ``leak_bias`` with no neuron on its rails: all nodes at 0 V, ``VDD``
       ramps of 1 us and 10 ms, every output within 5% of its DC value
       202 us to 615 us after the fast ramp and 7.1 ms to 9.4 ms from the
       start of the slow one, and the start-up device's leftover current at
       most 0.020% of the core current (``ff_hot``); rows ``startup_fast``,
       ``startup_slow``, ``startup_leftover`` and ``startup_leftover_fast``,
       sign-off run of commit a28a9b2. Neurons on the cell's rails lengthen
       the start-up. The 40-sample run of this bench is not made.
   * - DR-11 ``VREST`` sinks current but nothing drives it
     - ``inv1_n`` and the reset return to ``VREST``. Each neuron puts the
       first inverter's crowbar current on the rail (98 nA peak at
       ``ss_cold``, 667 nA at ``ff_hot``) and about 5 pC at each reset. The
       trip level follows ``VREST`` almost one for one, and every leak
       returned to it changes by a factor e per 40 mV. Holding the rail within
       25 mV while ten neurons trip together needs about 4 kOhm, where a rail
       biased at 10 nA gives about 4 MOhm (estimate). Every bench so far drives
       ``VREST`` from an ideal source.
     - Moves the trip and rheobase rows of every neuron on the rail, which no
       bench with an ideal ``VREST`` can show.
     - The bias cell drives ``VREST`` as a drawn rail with a stated sink
       strength and decoupling. The trip, rheobase and column benches take
       ``VREST`` from it, and only ``VDD``, ``VSS`` and the input current stay
       ideal.
     - Not met yet. Rail attempt 5 (``doc/leak_bias/vrest_5``) puts ten
       revised neurons on the rail's schematic with ``ten.py``, which runs
       every transient in segments through ``sugartile.segments``
       (tests in ``tests/test_segments.py``) because ngspice stops such runs
       at spike edges, and prints the rail's level, its excursion and three
       crosstalk figures per corner through ``python3 -m sugartile.crosstalk``
       (tests in ``tests/test_crosstalk.py``); the run is ``ten.py`` with its
       ``restart_check.py`` on the commit that added them, run one at a time
       as ``run_all.sh`` lists them. At the seven
       corners neither an idle neuron nor one at 0.9 times its rheobase
       fires, the rate at 1 nA
       moves by 3.3% to 10.7% (over 5% at ``tt_cold``, ``ff_cold`` and
       ``ff_hot``), and the resets lift ``VREST`` by 196 mV to 508 mV (one reset
       alone about as far) and
       leave it 74 mV to 80 mV under rest. The two-neuron short form on the
       extracted neuron is the sign-off bench ``rail_pair``, a command
       (``benches/rail_pair.py``) that runs in segments too: ``rail_idle``
       and ``rail_near`` are met at seven corners and gate sign-off, and the
       stretch row ``rail_rate`` misses at ``ss_cold`` (6.80%, 5.76% in the
       sign-off run of commit a28a9b2). The trip, rheobase, kick and rest
       benches now take ``VREST`` from the drawn, extracted cell, with only
       ``VDD`` and the input ideal, and their rows hold at seven corners
       (``doc/leak_bias/cell_2/report.md``). Ten neurons on the drawn cell's
       schematic at six corners: no idle spike and none at 0.9 times the
       rheobase, a rate shift of 0.8% to 17.9% and resets that lift
       ``VREST`` by 196 mV to 318 mV. A neuron held nearer its rheobase can
       fire at a neighbour's reset, so the finding stays open.
   * - DR-12 nine idle synapse switches out-leak the leak
     - With the membrane at 0.55 V an off minimum PMOS switch passes 27.5 pA
       at ``tt_hot`` and 436 pA at ``ff_hot``. Nine of them leave a rheobase
       of about 87 pA at ``tt_hot``, and at ``ff_hot`` their 3.9 nA fires the
       idle column. A switch of L 1 um is no better (489 pA). An NMOS switch
       with its source on the membrane side, whose gate is 0.2 V below its
       source when off, passes 2.9 pA.
     - Breaks the ``column_rheobase`` row at ``tt_hot`` and the
       ``column_idle_spikes`` row at ``ff_hot``.
     - The nine switches of a column are budgeted together at ``ff_hot``,
       which calls for a switch whose gate sits below its source when it is
       off. The sizing script adds up the nine.
     - Not built yet, comes with the synapse column (release 0.2). The
       ``column_idle_spikes`` and ``column_rheobase`` rows of
       ``synapse_array`` at every corner, and the sizing script's sum over
       the nine switches against 30 pA.
   * - DR-13 hold plates lower the neuron count under MIM.gR
     - A 2 pF refractory plate with the 5 pF adaptation plate that was tried
       takes one neuron to about 11,980 um² of MIM. MIM.gR then allows 14
       neurons, yet a compiler with a fixed limit of 23 still passes its
       tests. An adaptation plate that holds 200 ms at ``ff_hot`` would need
       about 420 pF (estimate), more than the whole chip may carry.
     - Breaks DRC (MIM.gR) of any layout with more than 14 neurons while the
       compiler's tests stay green.
     - The compiler computes its limit from the drawn MIM of one neuron,
       every plate in the shared parameters included, plus its share of the
       bias cell. The hold plates get an area budget that keeps at least 18
       neurons, and a hold is lengthened by a smaller referenced current
       before its plate grows.
     - Hold plates built: 3 pF in all read from ``lif.json``, refused above
       3 pF by the netlister (``tests/test_lif_layout.py``), and the footprint
       bench reads 9308.4 um² of drawn MIM per neuron with them (ratio
       1.0836, sign-off run of commit 01fc992). Not built yet: the array
       compiler (release 0.2) brings the count test at its computed limit and
       at one more.
   * - DR-14 the bias cell's own current has no budget
     - A diode-connected device is in saturation only above about 124 mV at
       85 °C, and at ``ff_hot`` an NMOS diode fed 300 pA sits at 1.8 mV. The
       core must therefore run at nanoamps, and the whole cell at several
       nanoamps (estimate). One neuron has only 2.3 nA of its 5 nA left at
       ``ff_hot``.
     - Can break the rest current row once each neuron carries its share of
       the bias cell.
     - The bias cell's supply current is shared out over the neurons it
       serves and counted in each neuron's rest current. The datasheet states
       how many neurons one cell serves.
     - Met. The bias bench (``benches/bias.sp``) and the rest bench print a
       tenth of the extracted cell's supply plus one neuron's rest current:
       2.82 nA to 4.87 nA over seven corners (4.87 nA at ``ff_hot``) and at
       most 3.76 nA over 40 samples at typical, against 5 nA (rows
       ``bias_supply``, ``bias_supply_mismatch`` and the locked
       ``rest_current``, sign-off run of commit a28a9b2). The datasheet
       states that one cell serves ten neurons.

Findings of the third round (DR-15 to DR-23)
--------------------------------------------

The third round followed the neuron's first extracted sign-off, in which the
refractory and adaptation rows failed and the rail attempts of the bias study
failed under a reset. Attempt 2 in ``doc/refractory_adaptation.md`` answers
DR-15 to DR-18 and DR-20 to DR-23 in the neuron. The runs named below are
``taskset -c 0,1 signoff run signoff/lif.toml`` on commit 01fc992 (extracted,
seven corners) and the decks of attempt 2 in ``doc/refractory_adaptation/``.

.. list-table::
   :header-rows: 1
   :widths: 14 28 12 26 20

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-15 NMOS diode chargers drain the hold nodes at rest
     - As NMOS diodes from ``SPIKE`` the chargers drained their nodes at rest
       (286 pA to 438 pA at ``ff_hot``), the refractory time was 0.013 ms at
       ``ff_hot``, and the adaptation run stopped at two corners.
     - Breaks the refractory and adaptation rows.
     - Both chargers are ``sg13_lv_pmos`` with the source on ``SPIKE`` and the
       gate on ``fire_n``.
     - The refractory bench after extraction: 1.743 ms to 2.360 ms at seven
       corners, now the binding row ``refractory_held``. The adaptation bench
       gives a figure at four corners, and the three runs that stop are
       listed in ``signoff/pending``. The rest bench prints both nodes.
   * - DR-16 a PMOS charger from ``VDD`` is safe only against a referenced
       discharge
     - A PMOS from ``VDD`` at Vsg 0 leaks 55 pA to 648 pA into the node at
       ``ff_hot``, which lifted the refractory node and clamped the membrane.
     - Breaks the rest current and the rheobase.
     - The charger's source is on ``SPIKE``, and the refractory node
       discharges through 0.56 nA set by a replica.
     - The rows ``reset_off_at_rest`` (VREST less the refractory node, at
       least 0 mV; 199.86 mV at worst) and ``sink_off_at_rest`` (17.45 mV at
       worst, ``ss_hot``) at seven corners.
   * - DR-17 the first inverter's crowbar current loads ``VREST``
     - With ``inv1_p`` at L 2 um the crowbar peak reached 688 nA at typical.
     - Loads any drawn rail past what it can sink, and costs energy per
       spike.
     - ``inv1_p`` is W 0.15 um, L 8 um (starved on the PMOS alone, see
       DR-22).
     - The firing bench prints the peak per corner after extraction (27.96 nA
       at ``ss_cold`` to 184.13 nA at ``ff_hot``, 85.62 nA at typical), and
       ``make handvalues`` compares typical with the sizing script's DC
       sweep (ratio 1.004). The trip row: 496.6 mV at ``ff_hot``.
   * - DR-18 no NMOS on ``VSS`` can hold the adaptation node
     - A minimum NMOS at Vgs 0 leaks 0.34 nA at ``ff_hot``, a thousand times
       the 0.33 pA that a 300 ms hold allows.
     - Breaks the adaptation row at the hot corners.
     - ``adp_leak`` is a PMOS from the node to ``VSS``. Its current against
       the node voltage at seven corners is recorded. It is deeper off than
       the NMOS at 0.1 V and not at 0.3 V. The row is still missed
       (attempt 2), and attempt 3 belongs to issue 11.
     - ``doc/refractory_adaptation/attempt2_leakage.sp`` at seven corners, the
       adaptation bench after extraction, and the row
       ``release-0.1:stretch:adaptation_ratio`` in ``signoff/pending``.
   * - DR-19 a quiet neuron's trip level says little about a shared rail
     - A 10 mV margin on a quiet neuron says neither whether a neighbour
       fires nor how far its rate moves.
     - Hides crosstalk through ``VREST``.
     - Ten neurons on one rail with four printed figures.
     - The ten-neuron study of rail attempt 5, run in segments, and the
       two-neuron short form in sign-off (rows ``rail_idle`` and
       ``rail_near``, stretch row ``rail_rate``), as for DR-11. The four
       figures are printed at seven corners; the rate is missed at three
       corners with ten neurons and at one with two, so the finding stays
       open.
       Attempts 4 and 5 have no plate onto the sink's gate; their plates on
       the rail go from ``VREST`` to ``VSS``, and attempt 5's new plate from
       the follower's drain to ``VSS``.
   * - DR-20 a charger from ``VDD`` gated by ``fire_n`` stalls the neuron
     - With the charger's source on ``VDD`` the refractory node rose before
       the spike and the reset held the membrane under the trip level.
     - Breaks firing at the fast and hot corners.
     - The charger's source is on ``SPIKE``.
     - The row ``fires_at_5na`` (at least 3 spikes within 20 ms of a 5 nA step
       from rest with the hold nodes free; 6 to 8) and ``keeps_firing`` at
       1 nA (10 to 16) at seven corners, after extraction. A test case in
       ``tests/cases/benches/gated_stall.spice`` checks that a stalled neuron
       reads 0 spikes at 5 nA.
   * - DR-21 a pump from ``VDD`` lifts the adaptation node at rest
     - A pump from ``VDD`` lifted the node to 0.52 V to 0.68 V at the hot
       corners, and the sink drew 27 nA to 283 nA from the membrane.
     - Breaks the rheobase at the hot corners.
     - The pump's source is on ``SPIKE``. Its n-well junction leakage into
       the node is 0.0015 pA to 1.27 pA over the corners and the node's range.
     - The row ``sink_off_at_rest`` after extraction (adaptation node at
       68.7 mV to 182.5 mV at rest), the rheobase row (306.8 pA to 331.5 pA),
       and ``doc/refractory_adaptation/attempt2_leakage.sp``.
   * - DR-22 a long ``inv1_n`` breaks the rest current, and a bias cell per
       column breaks it again
     - A long ``inv1_n`` leaks 2.3 nA to 2.6 nA at ``ff_hot``. A bias cell
       per column adds about 36 nA per neuron.
     - Breaks the rest current row.
     - ``inv1_n`` stays at L 0.13 um, W 0.5 um (trip sigma 11.875 mV
       extracted). One bias cell serves the whole array.
     - The rest row after extraction (1.329 nA at ``ff_hot``), the sizing
       script's rest sum (1.201 nA at ff and 85 °C), the trip sigma row, and
       ``doc/refractory_adaptation/attempt2_inverter.sp``. On the schematic
       the reference of attempt 3 and the rail of attempt 5 draw 30.4 nA to
       36.0 nA (``doc/leak_bias/vrest_5/supply.sp``), within the 36.7 nA that
       ten neurons leave at ``ff_hot``. With the drawn cell's share the rest
       row reads 4.86 nA at ``ff_hot`` (sign-off run of commit a28a9b2).
   * - DR-23 the refractory discharge is not the replica's current (minor)
     - The discharge carries more than the replica's current at a higher
       drain voltage, because of drain-induced barrier lowering.
     - Shortens the hold below the row.
     - The replica's drain sits at 0.5 V, the middle of the node's swing, and
       the hold is worked out by integrating the discharge over the swing.
       In the benches the drain is a fixed source, not a loop; a loop comes
       with the bias cell.
     - ``make handvalues``: the hold integrated from the sizing script's
       table at typical (1.889 ms) against the extracted 1.967 ms, ratio
       1.041, band 0.80 to 1.25; the refractory bench at seven corners.

Cases from the second review
----------------------------

None of the three cases is wrong. The off current of 40 pA per idle synapse
in case 2 is the second review's figure and has not been measured here. The
column bench will give it.

.. list-table::
   :header-rows: 1
   :widths: 12 27 11 24 15 11

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - Case 1 rheobase holds only with an ideal bias loop
     - The rheobase bench servos ``VBLEAK`` at each corner until a replica
       carries 300 pA, standing in for a bias cell that the plan did not yet
       have. At one fixed gate voltage the leak spans 3.4 pA (ss, 0 °C) to
       3.9 nA (ff, 85 °C), a ratio near 1150, while the row allows 100 pA to
       2 nA, a ratio of 20. Temperature alone at tt gives 22 pA to 1.0 nA, a
       ratio of 45. A higher gate voltage narrows the spread only slowly in
       subthreshold. No fixed ``VBLEAK`` meets the row, and a shipped neuron
       could not be biased to it.
     - Breaks the rheobase row on silicon, although sign-off passes it on
       the ideal loop.
     - A transistor-level leak-bias cell is built in release 0.1. The locked
       rows ``release-0.1:cell:leak_bias`` and ``lif:spec:rheobase`` name it.
       The rheobase bench drives ``VBLEAK`` from that cell's extracted netlist
       instead of an ideal loop.
       The rheobase row stays open until then.
     - Comes with the leak-bias cell and the rheobase bench (release 0.1).
     - not built yet
   * - Case 2 idle synapses make the neuron fire
     - At ff and 85 °C each idle synapse is taken to leak 40 pA into the
       membrane. Nine of them give 360 pA against the 300 pA leak. The net
       60 pA charges 11 pF (``Cmem`` plus ``Cfb``) through 0.4 V in 73 ms, and
       the neuron fires at that interval with no input.
     - Breaks the column at the hot corners, with spikes and no input.
     - The total off current of a column's synapses is budgeted well below
       the leak reference, with every weight at 1. A column bench with all
       weights at 1 and every input idle must give no spike within 250 ms at
       any corner, and the rheobase of the column must stay within 100 pA to
       2 nA. The locked rows ``synapse_array:spec:column_idle_spikes`` and
       ``synapse_array:spec:column_rheobase`` name that bench.
     - Comes with the synapse column (release 0.2).
     - not built yet
   * - Case 3 the 6T cell is not tested with mismatch
     - The write and read test runs 90 identical nominal cells. They check the
       array's wiring and addressing, but on the cell's margin they tell
       little more than a single instance. A cell that fails under mismatch at
       one corner would pass.
     - Hides write and read failures that silicon would show.
     - One extracted synapse with its bit-line load runs a fixed-seed set of
       mismatch samples at every corner with the kit's mismatch models. Each
       sample writes and reads both values and checks the stored bit. The
       bench states its sample count, and no sample may fail. The run must fit
       the 25 minute ``synapse_array`` budget. The locked row
       ``synapse_array:spec:synapse_mismatch`` names that bench.
     - Comes with the synapse cell (release 0.2).
     - not built yet
