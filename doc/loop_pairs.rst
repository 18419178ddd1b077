Loop pairs
==========

A pair runs the whole loop on transistors, with the extracted VCO, twice from the loop bench's own preset, with the
reference moved 100 ps ahead and 100 ps behind. Half the difference of the two offset trajectories (the odd part)
cancels the static offset and leaves the loop's small-signal step response. The model runs from each run's own
start and vtune with the model bench's block parameters at the corner, including the pump's charge table, and its
odd part is compared with the transistors' as a percentage of the start. ``make pairs`` runs the three corners,
outside CI, in about 35 CPU minutes a corner.

The figures below come from ``make pairs`` on 2026-12-23, with the pump of lvt up switches and the model on the
pump's charge table. The pump scale is a diagnostic only: the factor on the model's pump charge at which its odd
part fits the transistors' best.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - preset band and vtune (V)
     - 7, 0.853
     - 2, 0.532
     - 14, 0.940
   * - odd part's start (ps)
     - 99.997
     - 99.979
     - 99.930
   * - compared cycles
     - 155
     - 183
     - 98
   * - model against the pair, largest difference (% of the start)
     - 1.68
     - 10.56 (over 5)
     - 2.91
   * - pump scale of the best fit, and the difference there (%)
     - 1.006, 1.52
     - 1.207, 2.68
     - 1.042, 1.25
   * - settling within 1 ps, transistors and model (us)
     - 1.23, 1.16
     - 1.36, 1.46
     - 0.88, 0.89
   * - CPU time (s)
     - 2579
     - 2614
     - 1910

At tt and ff_cold the model matches the pair within 5%. At ss_hot the loop acts like 1.21 of the model's pump
charge at 0.53 V, so there the table's slope over +/-20 ps understates the pump's small-signal charge, and the
model's bandwidth is low rather than high. Before the charge table, with the model's pump at its held-output
current, the same pair gave 2.9%, 12.9% and 3.3%, and the loop acted like 1.00, 0.82 and 0.99 of the model's
charge. Short decks at ss_hot then placed that shortfall in the detector and pump, which delivered 0.84 of the
held-output current per ps into the real vtune load, while the vtune node (a +/-70 fC kick with the tank running)
and the VCO's gain in lock (55.9 against 56.5 MHz/V from the table) matched the model within 1.3%.
