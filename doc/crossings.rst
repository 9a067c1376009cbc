Crossings
=========

The five locked corners move process, supply and temperature together. ``make crossings`` runs each block's
shortest bench at the points that the specification's ranges allow and the corners leave out, once, outside CI.
Every figure below comes from the target's commands, each run once by hand with ``-j 1`` on the committed
circuit of 06d9d08, with the SHA extracted from ``layout/sha.py`` and the other blocks as schematics. The stability bench is the schematic OTA with the drawn output load, without the drawn OTA's internal wiring. The
runs were nominal, with no mismatch samples.

The points are these.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Point
     - Setting
   * - ff low supply
     - ff devices at 125 C with VDD 3.0 V and VDDD 1.08 V (``--corner ff_hot --at vdd=3.0 --at vddd=1.08``)
   * - ss high supply
     - ss devices at -40 C with VDD 3.6 V and VDDD 1.32 V (``--corner ss_cold --at vdd=3.6 --at vddd=1.32``)
   * - ss, bcs passives
     - ss devices with best-case resistors and capacitors, 3.0 V, 1.08 V, -40 C (corner ss_passives_bcs)
   * - ff, wcs passives
     - ff devices with worst-case resistors and capacitors, 3.6 V, 1.32 V, 125 C (corner ff_passives_wcs)

The comparator and stability benches have no VDDD, so at the first two points they ran with VDD alone set. The
level shifter rows run at all four pairings of the supply limits wherever the corner leaves VDDD free, and the
table gives the worst.

Block rows
----------

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 13 13

   * - Row
     - Limit
     - ff low supply
     - ss high supply
     - ss, bcs passives
     - ff, wcs passives
   * - SHA hold error, mV
     - 0.5
     - 0.222
     - 0.160
     - 0.302
     - 0.164
   * - SHA hold error with phic tied low, mV
     - none
     - 0.140
     - 0.099
     - 0.087
     - 0.192
   * - MDAC residue error, mV
     - 0.5
     - 0.134
     - 0.102
     - 0.086
     - 0.118
   * - Start-up, us
     - 10
     - 1.68
     - 1.83
     - 1.68
     - 2.01
   * - SHA phase margin, lower loop, deg
     - 60
     - 68.0
     - 89.9
     - 77.6
     - 82.6
   * - SHA common-mode phase margin, deg
     - 45
     - 79.2
     - 86.6
     - 82.0
     - 83.3
   * - MDAC phase margin, deg
     - 60
     - 75.6
     - 86.2
     - 80.2
     - 80.1
   * - MDAC common-mode phase margin, deg
     - 45
     - 74.7
     - 79.8
     - 76.3
     - 77.9
   * - Least clock gap, ns
     - 2
     - 3.21
     - 3.77
     - 3.05
     - 3.98
   * - Clock generator excursion, mV
     - 300
     - 103
     - 158
     - 162
     - 120
   * - Clock sample path errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Comparator resolution, ns
     - 6
     - 2.03
     - 1.49
     - 1.71
     - 1.75
   * - Comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Comparator excursion, mV
     - 300
     - 195
     - 258
     - 205
     - 244
   * - Comparator kickback, mV
     - 25
     - 10.3
     - 7.1
     - 9.6
     - 7.9
   * - CLK, SAMPLE, LAST shifter delay, ns
     - 5
     - 2.40
     - 1.88
     - 2.40
     - 2.65
   * - H, L shifter delay, ns
     - 5
     - 1.10
     - 1.00
     - 1.53
     - 1.18

Every block row is met at every point.

Conversions with the supplies at opposite limits
------------------------------------------------

Both pairings ran the whole converter on its nine inputs at ss and -40 C (``signoff sim tb/records.toml convert
--corner ss_cold`` with ``--at``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supplies
     - Code error, LSB
     - Limit, LSB
     - Power, mW
   * - VDD 3.0 V, VDDD 1.32 V
     - 0.232
     - 2
     - 1.30
   * - VDD 3.6 V, VDDD 1.08 V
     - 0.232
     - 2
     - 1.58

Every input converted at both. The code error is the distance from each input to the range of its code, 0.232 LSB
as at the five corners.
