.. ------------------------------------------------------------------
.. corner_crossings.rst
.. Benches run at the range crossings, outside CI
.. ------------------------------------------------------------------

==================================
gainwake-tia corner crossings
==================================

The sign-off corners pair slow transistors with cold, low supply and high
passives, and fast transistors with hot, high supply and low passives. The
crossings of those ranges are run outside CI. The three crossings that
``signoff sim`` reaches by moving one condition of a locked corner were run
again, with the core extracted from its layout, on the commit that drew the
core. The two passive crossings were run once, on the schematic netlists of
the first landing, and were not run again after the core was redesigned and
drawn, because they need the decks edited by hand. No bench missed a row at
any crossing, so no new row was added. The tightest figure is the class-AB
stage's open-loop HD3 at fast, hot and 1.62 V, 0.7 dB inside its row.
None of these five crossings was run again after the later resizes of the
core (the class-AB lag branch and error-amplifier resistors, the input pair
and the CMFB sinks), so their figures describe the core as it was first
drawn.

The crossing of the resistors against the MIM capacitors is not among these
runs. It is the sign-off bench ``stability_crossed``, added with the
class-AB lag branch (design review, DR17), and its rows are judged in every
sign-off run (section 3).

1. Runs
=======

The first three crossings were run with ``signoff sim``, moving one
condition of a locked corner. The passive crossings keep each corner's
transistors, supply and temperature and swap the resistor and capacitor
models in the decks that ``signoff sim`` wrote, which were then run with
ngspice, and their data files were read by the project's scripts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Crossing
     - Command
   * - slow, hot
     - ``signoff sim signoff/tia.toml ac headroom stability thd wake classab_hd3 --corner ss_cold --at temp=85``
   * - fast, cold
     - ``signoff sim signoff/tia.toml ac headroom stability thd wake classab_hd3 --corner ff_hot --at temp=-40``
   * - fast, hot, low supply
     - ``signoff sim signoff/tia.toml ac headroom stability thd wake classab_hd3 --corner ff_hot --at vdd=1.62 --at vccd=1.62``
   * - slow transistors, low passives
     - ``ac``, ``stability`` and ``thd`` at ``ss_cold`` with ``res_low__cap_low``
   * - fast transistors, high passives
     - ``ac``, ``stability`` and ``thd`` at ``ff_hot`` with ``res_high__cap_high``

2. Results
==========

The first three rows come from the extracted core (bias block and feedback
networks from their schematics) and the last two from the first landing's
schematic. The stage HD3 is always taken on the class-AB schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - TZ 10 kHz (dBohm)
     - BW (kHz)
     - THD (dB)
     - DM / CM PM (deg)
     - DM / CM GM (dB)
     - Headroom (mV)
     - Settle (us)
     - Stage HD3 (dB)
   * - slow, hot
     - 99.37
     - 338
     - -76.1
     - 64.5 / 68.1
     - 17.2 / 18.4
     - 62.3
     - 4.90
     - -39.0
   * - fast, cold
     - 96.52
     - 607
     - -85.3
     - 56.9 / 62.9
     - 14.8 / 15.5
     - 85.6
     - 3.80
     - -38.9
   * - fast, hot, 1.62 V
     - 97.05
     - 601
     - -65.1
     - 67.9 / 71.5
     - 17.1 / 20.3
     - 61.6
     - 3.88
     - -32.7
   * - slow, low passives
     - 96.33
     - 616
     - -80.0
     - 66.0 / 70.3
     - 19.0 / 20.2
     - not run
     - not run
     - not run
   * - fast, high passives
     - 99.57
     - 325
     - -84.7
     - 67.7 / 70.4
     - 19.8 / 21.1
     - not run
     - not run
     - not run

3. Resistors and capacitors crossed
===================================

The kit's corner library ties the resistor and capacitor corners together,
and so do sign-off's corners. The bench ``stability_crossed`` runs the
stability deck at ss_cold with the resistors high and the MIM capacitors
low, and at ff_hot with the resistors low and the capacitors high. It
rewrites sign-off's corner header with ``scripts/crossed.py``, which swaps
the rescap section and the resistor and capacitor parameter files that the
continuous models read (design note 27). The figures below come from the
sign-off run ``signoff run signoff/tia.toml`` of commit ac74244 (extracted core, bias block and feedback networks
from their schematics), where the rows hold at least 50 degrees of phase
margin and 10 dB of gain margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Passives
     - DM / CM PM (deg)
     - DM / CM GM (dB)
   * - ss_cold
     - res high, cap low
     - 57.0 / 68.2
     - 15.0 / 17.1
   * - ff_hot
     - res low, cap high
     - 62.7 / 75.8
     - 13.5 / 23.8
