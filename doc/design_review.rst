Design review
=============

The channel plan was reviewed before any circuit was drawn, and a second
reading of the plan against the specification followed. Each fault below came
with a failing case. The table gives the fix that the design carries and the
bench or run that covers it. A case whose part is not built yet points to its
row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A passive CR loaded by a passive RC of equal time constant peaks at
       0.275 of the step, and a resistive load on the CSA output loses 13 to
       24% against its closed-loop output resistance. Sensitivity lands at 300
       to 380 mV/fC.
     - binding row
     - PMOS source follower after the CSA and one active shaper stage (Rs and
       C1 into the virtual ground, Rf parallel to C2)
     - ``gain`` at every corner; ``model`` (row ``model_agreement``, 0.94 to
       1.94%)
   * - R2
     - A resistive first stage multiplies the shaper amplifier's offset by 11,
       so the untrimmed spread exceeds the DAC range for some seeds. With 31
       steered units, code 16 sits half an LSB off centre.
     - binding row
     - C1 blocks DC, so the amplifier's offset reaches ``sh`` with gain one.
       One unit is fixed to one side, which puts code 16 at the centre.
     - ``trim`` with 16 seeds on the extracted core, both figures
   * - R3
     - ``dout`` stays high for microseconds, so a level-set latch sets again
       after a short clear and one photon counts several times. Nothing clears
       the latch after wake-up, and shifting the configuration glitches TRIM and
       PD.
     - mode
     - Edge-set latch with a dominant clear. The counter rules (40-clock clear,
       clear during reset and after PD, shadow register) belong to the counter.
     - latch bench ``latch_edge`` (clear released while ``dout`` is high);
       ``count`` (the counter in d_cosim, one 3300 e photon gives exactly one
       count at every corner); ``logic`` (cases ``hit_after_clear`` and
       ``p2_sequence``)
   * - R4
     - Charge referred to INJ at a nominal capacitance can't see the cap corner,
       because Cinj and Cf move together. A true 385 mV/fC at slow_cold would
       read 424.
     - binding row measured wrongly
     - Every bench defines its charge as a current pulse out of DET. The INJ
       path is referred to the run's own Cinj, which ``gain`` prints.
     - ``gain`` (``cinj_ff``, ``sens_inj_mv_fc``), ``fe55``, ``noise``,
       ``linearity``
   * - R5
     - Mf's noise at rest is 2q(I_F + I_R), about 26 e at 30 pA, and its slow
       return takes 4 to 8% of the peak and leaves an undershoot after large
       pulses. A gain-only model misses the transistors by 5 to 7%.
     - binding row, budget
     - I_F near three times leakage plus gate current; Mf's law in the model;
       one pulse a run or pulses 60 us apart
     - ``noise``; ``twopulse`` (project rows ``twopulse_hit`` and
       ``twopulse_shift``); ``model``, whose Mf law gives 88.2 to 94.0 e of
       baseline shift after 3300 e against 87.8 to 95.2 e on transistors
   * - R6
     - The input device's gate current also flows through Mf and is as large as
       the leakage.
     - budget, hot corners
     - The ``vfb`` replica copies the input device's gate current, and the ENC
       budget counts its shot noise.
     - CSA operating point at tt and fast_hot (``csa_op``); ``noise`` at 70 C;
       ``fe55`` at fast_hot
   * - R7
     - A 32 uA PMOS source mirrored from a 2 uA reference carries the mirror's
       noise into the input branch, 50 to 70 e. A 1 pF decoupling capacitor
       alone filters nothing.
     - budget
     - MOS pseudo-resistor of at least 100 Mohm with cap_cmim to VDD on the
       source's gate
     - ``noise`` on the whole channel with the real bias block
   * - R8
     - The first ENC budget understated the input 1/f noise, the PMOS source and
       the shaper's resistors. The realistic total is 40 to 48 e at tt.
     - budget
     - Budget rebuilt term by term, PMOS source at a fifth of the input gm
     - ``noise`` with its term table at tt, and at 0, 27 and 70 C at every
       corner
   * - R9
     - A latch left set by the operating point reads as a hit on a dead front
       end, a clear during the wake transient sets the latch again, a dead
       discriminator scores no false hits, and a pulse placed in another's
       undershoot gives undefined figures.
     - binding rows judged wrongly
     - Real CLR edge after start-up, HIT low before and high after, a control
       pulse at the end of ``ripple``, one pulse a run
     - ``fe55``, ``wake``, ``ripple``; the planted fault ``core_tail_on_vdd``
       (see E4)

Second reading of the plan
--------------------------

A second reading of the plan against the specification found four more
cases. Each was checked by the shortest run that shows it, or, for a part
that is not built yet, carried into that part's open item.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - While PD is high, the gate of the CSA's current source sits at VDD
       behind a pseudo-resistor of at least 100 Mohm, so it settles over 100
       to 200 us after PD falls. The CSA multiplies the remaining drift by
       C_T/Cf (about 124) and stays railed when the clear ends 50 us later.
     - function (wake)
     - The bias block bypasses the pseudo-resistor and holds ``vfb`` high
       during PD and for about 10 us after it, timed by a transistor timer,
       then ramps ``vfb`` down over about 9 us.
     - project row ``csa_wake_time`` (``csa_wake``, CSA and bias); ``wake``
       on the whole channel
   * - P2
     - Reset is released with ``count_en`` low and a hit sets HIT. If an
       uncounted edge starts no clear, HIT stays high, and once ``count_en``
       rises no photon can make another rising edge, so the count stays at
       zero.
     - mode (counting)
     - The counter must start its 40-clock clear whenever the synchronised
       HIT is high, whatever ``count_en`` is, and let ``count_en`` gate only
       the increment. Its logic bench must include this sequence.
     - ``logic`` (case ``p2_sequence``) and the planted fault
       ``clear_only_counted``, which the logic bench catches
   * - P3
     - INJ had no stated polarity. A rising step pushes charge into DET, the
       shaper output rises, and HIT never sets, so the production s-curve is
       empty while every DET-driven row passes.
     - production test
     - A falling INJ step is the photon-like edge (pin table of the README).
       ``fe55`` injects 1640 e through INJ and requires HIT, and ``gain``
       compares the INJ peak with the DET pulse.
     - project rows ``inj_function`` and ``inj_sensitivity``
   * - P4
     - The trimmed dispersion row is judged on whatever core the channel
       netlist holds. A schematic core could pass while the extracted core,
       which the specification requires, misses.
     - binding row judged wrongly
     - ``trim`` reports whether the core it simulated is the schematic, and a
       row fails while it is. The core is now drawn, the channel simulates
       its extracted netlist, and ``trim`` refuses to run on the schematic
       core.
     - project row ``trim_core_drawn``, met

Review of the first landing
---------------------------

The first landing, with every block on transistors and every row that had a
bench met on the schematic, was read as a design review: the leaf netlists,
the top level, the benches, the pending list and the log of a clean CI run,
with extra runs of two and three pulses at each corner. Each finding came
with a failing case. Figures in the table are from the channel sign-off run
named in the README (schematic front end, extracted core) unless the row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - C1 blocks DC, so ``sh`` sits above rest while Mf returns the CSA after
       a hit. 10 us after 3300 e the shift was 112 e at tt, 147 e at
       slow_cold and 342 e at fast_hot, where Mf's forward current I_F was
       43 pA against 12 pA at tt because the replica Mfr ran near triode.
     - rate, threshold accuracy
     - The replica now copies one sixth of the input branch at M1's current
       density, with its fold held at the CSA's fold level, and Mfr is fed
       from like-device mirrors (note on the replica's forward current).
       I_F is 7.85 to 13.26 pA over the nine corner and temperature points.
     - bench ``twopulse`` at every corner, rows ``twopulse_hit`` and
       ``twopulse_shift`` (shift 87.8 to 95.2 e); ``csa_op`` prints I_F, rows
       ``mf_forward`` and ``mf_margin``
   * - D2
     - One 10 nA diode node fed the DAC units, the hysteresis unit and the
       ``vfb`` replica. Each edge of ``dout`` kicked it by about 5 mV and
       ``vfb`` then rang 20 mV peak to peak near 0.3 MHz for about 10 us.
     - function under signal
     - Three lines: ``vunit`` (thirteen unit diodes, 2.4 pF to VSS only) for
       the DAC, ``vhys`` (its own diode) for the hysteresis unit, and the
       replica's own feed from ``vbp``. The replica loop is damped by a
       6 um x 6 um cap_cmim inside its input branch.
     - locked row ``replica_stability`` (``replica_loop``, 78.3 to 96.1 degrees);
       row ``vfb_excursion`` (``twopulse``, 0.04 to 0.16 mV peak to peak)
   * - D3
     - Neither the test buffer into 2 pF nor the replica loop was shown
       stable.
     - stability
     - Four loop benches with a Tian probe in the whole channel with the
       real bias block (note on loop gain)
     - locked rows ``csa_stability``, ``shaper_stability``,
       ``tbuf_stability``, ``replica_stability``
   * - D4
     - The plan's two-pulse bench was neither built nor listed.
     - dropped item
     - Bench ``twopulse``: 3300 e, then 1000 e 10 us later, at a 600 e
       threshold from the run's own sensitivity, HIT cleared by a real CLR
       edge between the pulses
     - ``twopulse`` at codes 0, 16 and 31, every corner
   * - D5
     - The rest level of ``sh`` moves with temperature while VTH is an
       absolute voltage, so a threshold set at one temperature drifts in
       electrons.
     - production use
     - Quote the coefficient; the trim steps set VTH at the operating
       temperature
     - bench ``baseline`` (tt, 0, 27 and 70 C): +0.077 mV/K, +0.98 e/K (``signoff sim signoff/channel.toml baseline --corner tt``); in the README,
       and in the datasheet
   * - D6
     - The three departures from the plan (below) were read.
     - none beyond D1 and D2
     - accepted
     - ``core_dc``, ``dac_step`` (core configuration), ``mf_margin``,
       ``trim``

Second reading after the first landing
--------------------------------------

A further reading of the specification, the plan and the first landing
found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The shift is 11.5 e per pA of net return current at tt and 14.3 at
       slow_cold. A replica mended only to within twice the tt I_F leaves
       the shift above 200 e, and a pole-zero cancellation can't work
       because the shaper's virtual ground sits 0.16 V above DET.
     - project row unreachable as planned
     - I_F between three times leakage plus gate current and 14 pA at every
       corner and at 0, 27 and 70 C; no cancellation
     - rows ``mf_margin`` and ``mf_forward`` (``csa_op``); ``twopulse``
   * - E2
     - Every bench ran at code 16, where the DAC's two sides balance, so a
       disturbance of the unit current could not be seen.
     - threshold error in trimmed channels
     - DAC line decoupled only to VSS, own diode for the hysteresis unit;
       ``wake``, ``twopulse`` and ``ripple`` at codes 0, 16 and 31, each
       with VTH at that code's own 600 e point
     - those three benches; ``ripple`` counts false hits over the three
       codes, ``wake`` and ``twopulse`` report the worst code
   * - E3
     - Reset alone leaves PD at 0 and releases CLR at once, but after
       power-up the channel runs the same wake as after PD, which can set
       HIT, so one false hit is counted after every power-up.
     - mode (power-up)
     - Reset puts PD at 1 and TRIM at 16, and the 256-clock hold of CLR
       also starts at reset release.
     - ``count``: VDD ramp, reset released at 1.6 us, PD and TRIM at 1 and
       16 out of reset, CLR released 256 clocks after PD falls, one count at
       every corner; ``logic`` (cases ``wake_after_reset`` and
       ``wake_strobe_at_release``)
   * - E4
     - With the drawn core in the channel, a fault planted in the core's
       schematic no longer reaches the simulation.
     - planted fault catches nothing
     - The fault ties the core's tail bias pin to VDD at the top level, so
       the discriminator never fires and the control pulse of ``ripple``
       is missed. The plan had ``ripple`` print no ``false_hits`` after a
       missed control pulse, but a run without a value is no catch, so
       each code whose trip point is not found or whose control pulse
       does not set HIT now counts as one false hit and the row fails.
     - ``[[fault]]`` ``core_tail_on_vdd`` on ``no_false_hit``
   * - E5
     - The test buffer's feedback and the replica loop were inside their
       leaves, so a loop bench could only probe a hand copy.
     - locked rows judged wrongly
     - Each loop has a pair of ports (``tbuf`` ``out`` and ``fb``,
       ``bias`` ``vfbr`` and ``vfbr_fb``) that the top level ties; the loop
       benches run under ``kosa_channel_loops``, which ``make netlists``
       generates from ``kosa_channel`` by opening only those ties.
     - ``csa_loop``, ``shaper_loop``, ``tbuf_loop``, ``replica_loop``

The smaller points of that reading were taken too: the core's two estimated
wire loads moved to the top level before the core was drawn, and the
``vbl`` diode and the ``vbn`` reference were enlarged (note on the baseline
spread).

Review of the second landing
----------------------------

The second landing was read against the plan, with review runs of its own
(a fresh clone's ``make``, ``csa_op`` with 16 mismatch samples, and trains
of 1640 e photons at several rates). Five cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``make``, the README's first command, failed on a fresh clone,
       because the channel simulates the drawn core and only ``make
       layout`` wrote it.
     - the main job fails for a new user
     - ``make`` builds every layout that the channel simulates (core, CSA
       and shaper)
     - ``.ci/run`` runs ``make`` on its clean clone before ``make test``
   * - F2
     - At ff, 70 C and 1.08 V with bcs passives the CSA settled 50.6 us
       after PD, against 50 us.
     - mode change (wake)
     - the boost of the replica drain ends before hold, the source filter's
       bypass and the tie of ``vfb`` follow it (CSA document, Power-down
       and wake-up)
     - ``csa_wake`` at ff, 70 C, 1.08 V, bcs: 39.0 us; at ss, 0 C, 1.08 V, bcs the drawn CSA takes 53.2 us, on ``signoff/pending`` (row ``crossings``): the 4 um follower's gate pulls the replica drain down at the end of the ``vfb`` ramp; 2 um followers give 44.2 us but the channel then loses its operating point in ``wake`` at fast_hot (note on the follower's gate at wake-up)
   * - F3
     - ``twopulse`` and ``csa_wake`` reached their operating point only
       through ngspice's transient fallback.
     - bench validity
     - Nodesets start the wake logic and the hit latch in the state that PD
       and CLR give them, and every bench's ideal reference now has a
       diode to VDD as its compliance, since without it gmin stepping drove
       IBIAS to hundreds of volts (note on the reference's compliance).
       The channel configuration steps gmin by 2 in place of 10, and the
       trim search by 10 in its own deck (note on the gmin step factor).
       Benches that read a
       DC sweep no longer start it from a transient's state (note on DC
       sweeps after a transient). ``csa_op`` runs at a gmin of 1e-14 S
       with gmin steps of 1.5, lengthens the fallback to 2 ms, past the
       wake-up, and refuses a run whose output moves more than 150 uV
       before its step (note on the reset current read low after source
       stepping).
     - ``twopulse`` and ``csa_wake`` step gmin by 3 in their own decks and
       converge by gmin stepping at every corner (and ``csa_wake`` at the
       four crossings), with the same figures as before (note on the gmin
       step factor); every one of the 96 mismatch samples of ``csa_op``
       reaches rest (row ``mf_forward_mismatch`` met). ``spread`` still
       reaches some samples' operating points through the fallback, which
       signoff notes
   * - F4
     - With 16 mismatch samples I_F spread from 4.7 to 15.9 pA (sigma 25%
       of the mean at slow_cold and 0 C), over the 14 pA row, and
       ``csa_op`` measured a copy of Mf with its own mismatch draw.
     - mismatch
     - ``csa_op`` reads the real Mf at the CSA's ports; ``vfb`` is tied to
       the replica gate once settled, the reference mirrors have four times
       their area and the replica input three M1 fingers; Mfr centres I_F
       at 11.2 pA at fast_hot and 70 C
     - rows ``mf_forward_mismatch`` (3.61 to 13.96 pA over the 96
       samples) and ``mf_margin_mismatch`` (missed: 2.31 at slow_cold and
       0 C, 2.46 at fast_hot and 70 C, pending with its three attempts);
       sigma of I_F 8.2 to 13.5% of the mean, over the 10% aimed at at
       slow_cold and 0 C and at fast_hot and 0 and 27 C, where Mf's own
       mismatch alone gives 9.4% (channel sign-off run of 24 December
       2026)
   * - F5
     - Above about 37 kcps of 1640 e the CSA output climbs to the top of its
       range, and the counter's 8 us clear is a dead time of its own.
     - rate, the product's use
     - the reset-current mode and the programmable clear
     - a later step, on ``signoff/pending`` (row ``rate_mode``)

Review of the plan beyond the specification
-------------------------------------------

A reading of the plan's next steps against this record and the locked
limits found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At eight times I_F, Mf's return time constant comes close to the
       shaper's, which would take the sensitivity at slow_cold to its limit
       and the ENC at fast_hot over 60 e.
     - mode breaks the sensitivity row
     - I_F at most four times its base, each setting its own operating
       point, predicted on the model first
     - a later step, on ``signoff/pending`` (row ``rate_mode``)
   * - G2
     - At fast_hot and 70 C a sigma near 10% around 13.3 pA leaves the top
       sample near 15.6 pA, and the bias block's locked row first put its
       copy of Mf at a drain-source voltage of a few millivolts.
     - rows fail on a good circuit
     - I_F centred at 11.2 pA at fast_hot and 70 C (top sample 13.2 pA);
       the bias block's row holds its copy's drain 100 mV up
     - ``mf_forward_mismatch``; ``bias_forward`` comes with the drawn bias
       block, on ``signoff/pending`` (row ``bias``)
   * - G3
     - A model without the CSA's output range keeps counting where the
       transistors go blind, and a noiseless transient cannot show one
       edge per pulse at a short clear.
     - rate figures wrong or untested
     - the model gets the output range and the dead time; pairs of photons
       join the trains; the shortest clear stays above the longest time
       over threshold
     - a later step, on ``signoff/pending`` (row ``rate_mode``)
   * - G4
     - Once the CSA is extracted, ``csa_op``'s device probes void the run,
       and the noise post lumps M1, M2 and Mf together.
     - rows fail on a good circuit
     - I_F and the margin from the CSA's ports (rest drop and return after
       a 4000 e step); the device terms from ``make noise-terms`` on the
       schematic
     - ``csa_op`` on the extracted CSA in the channel run; the model bench
       likewise takes the gate current from Mf's rest drop at the ports
       (model document); the ENC term table of the CSA document
   * - G5
     - The channel run already took about 21 minutes, and long photon
       trains would add about 25 minutes a corner.
     - CI time
     - short cases in CI, long trains as a make target
     - CI time of this landing: 31.0 minutes for ``.ci/run`` on a clean
       clone (24 December 2026, 33.6 minutes on 23 December), of which the
       channel's spec stage took 20.0 minutes; the trim search simulates eight or so codes a sample
       instead of 32 (note on the trim search on the extracted front end)

Power-up sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - PD low through a 100 us VDD ramp: the wake hold ends at 0.69 V, and
       the still saturated CSA misses 1640 e.
     - mode (power-up)
     - PD held at 1 through the ramp (datasheet)
     - note on power-up with PD low

Departures from the plan
------------------------

Three departures were read with the first landing (D6) and are accepted:

- The discriminator takes its hysteresis from one DAC unit that ``dout``
  steers from the ``sh`` side to the ``vth`` side, not from cross-coupled
  loads. The hysteresis is 1.86, 2.34 and 2.18 mV at tt, slow_cold and
  fast_hot at code 16 (``core_dc`` on the extracted core,
  ``signoff sim signoff/core.toml core_dc --samples 0``).
- The ``vfb`` replica copies the input level, and so Mf's shift with
  process and temperature, not the input device's gate current. Mf's margin
  over leakage and gate current is held by the row ``mf_margin``.
- The LSB is 1.58 mV at tt, 1.47 mV at slow_cold and 1.87 mV at
  fast_hot (the same runs), not 1.3 mV, because the
  input pair is near its weak-inversion gm limit at 1 uA.

Three more came with the repairs above and are open to the next review:

- The pseudo-resistor on the gate of the CSA's current source is a
  2.7 um / 1 um NMOS of about 1.9 Mohm at tt with 2.4 pF of cap_cmim and
  about 5.7 pF of thick-oxide gate, not a PMOS of at least 100 Mohm: the
  PMOS ran out of gate headroom at slow_cold (note on the source filter at
  slow_cold), and the 18 Mohm NMOS that replaced it gave 16 e of the ENC
  (note on the quieter source filter). The noise bench counts its share.
- Two devices of the bias block are thick-oxide ``sg13_hv_pmos``: MPbs,
  which connects three boost units to the replica drain early in the wake
  and must leak only a few picoamperes when off (a thin-oxide PMOS leaked
  about 1 nA at fast_hot and 70 C, note on the replica's forward current),
  and MPcps, the gate capacitor of the source filter, which must not leak
  into the pseudo-resistor. Every other transistor of the channel is
  ``sg13_lv``.
- The two 0.15 um / 4 um followers that shift the replica drain to
  ``vfbr`` and ``vfb`` are tied together once the wake is over, so their
  mismatch, about 7 mV, no longer reaches I_F; larger followers slowed the
  wake to 843 us at tt (note on the reset current under mismatch).
