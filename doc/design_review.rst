Design review of the plan, second round
=======================================

Four cases were raised against the plan by reading it. Each was worked through on the circuit or
the logic as built. The table gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - R2.1
     - With the half cell adding one Iu to the master during compares, trial code c is compared at
       (2c - 30) Iu. A target exactly at code 16 is then cleared and the search ends one LSB low, so
       the residual is 0.5 to 1.5 LSB and the error budget is exceeded at the strongest corner.
     - high
     - The half cell carries Iu/2 and moves from master to slave while ``half`` is 1, so the
       difference falls by one Iu and trial c is compared at (2c - 32) Iu, the midpoint between codes
       c - 1 and c. The search then rounds to the nearer code.
     - trimdac bench of the half cell; the SAR logic, and its check that the chosen code is the
       nearest for targets across the range, are not built yet (listed in signoff/pending).
   * - R2.2
     - In power-down the drive bases were tied through resistors to replicas on the unswitched
       ground. They fell to 0 V while the upper pairs pulled the drive collectors towards VCC, so a
       drive device would see up to 2.6 V. The wake bench spent only 5 ns in power-down and never
       entered it from running.
     - high
     - The replicas sit on the divider's switched ground, and pMOS switches lift both references to
       VCC while ``en_div`` is low, so every node of the divider floats to VCC. The wake bench now
       enters power-down from running, holds it for 18 ns and releases it. The slower drift of nodes
       held only by leakage, over microseconds, is not simulated.
     - wake bench, row vce_max_wake, at every corner: still unmet (2.2 to 2.45 V on the
       detector's shift bias device at release), listed in signoff/pending
   * - R2.3
     - Swing, order and VCE were checked at code 16 only, though a part may end its calibration at
       code 0 or 31, where one latch runs on less current.
     - medium
     - The func bench runs codes 0, 16 and 31 and reports the least swing and good periods and the
       largest VCE over the three. The trim moves the switching thresholds, not mainly the latch
       currents, so the swing changes by a few percent across the codes.
     - func bench, rows divide, swing and vce_max, at every corner
   * - R2.4
     - After a wake with a valid held code, the logic sets ``ready`` at once, 20 ns before the phases
       are valid, and with no clock at all if VCC is absent.
     - high
     - After a wake, ``ready`` must stay low until ``ana_ok`` is high and at least 20 ns have passed
       since ``pd`` fell. The logic is not built yet, so the rule stands in its pending row.
     - logic bench (not built yet, listed in signoff/pending)
