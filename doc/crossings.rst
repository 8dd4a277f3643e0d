Crossings
=========

Before the corners were taken as closed, the ``conv`` bench was run once, outside CI,
at the crossings that the specification's ranges allow beyond its four sign-off
corners. ``conv`` exercises every block together: the balun's LO drive, the core in
both ranges, the buffer into 100 ohm, the bias and range switch, and the DAC at codes
00000, 10000 and 11111. Its largest V_CE covers every HBT of every block. The runs
use the schematic netlists of all five blocks (the core not extracted), through
``make crossings`` (``benches/crossings.py``).

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - Crossing
     - High gain
     - Linearity
     - Step
     - Largest V_CE
     - Device at the largest V_CE
   * - slow and cold: ss, -40 C, 3.0 V, vddd 1.08 V, res, cap and hbt wcs
     - 13.87 dB
     - 4.05 dB
     - 9.83 dB
     - 1.384 V
     - off dump cascode, high gain, code 00000
   * - fast and hot at low supply: ff, 85 C, 3.0 V, vddd 1.08 V, res, cap and hbt bcs
     - 12.48 dB
     - 4.06 dB
     - 8.42 dB
     - 1.257 V
     - off dump cascode, high gain, code 00000
   * - passives slow, transistors fast: ff, 27 C, 3.3 V, res and cap wcs, hbt bcs
     - 14.18 dB
     - 5.21 dB
     - 8.98 dB
     - 1.317 V
     - off dump cascode, high gain, code 00000
   * - passives fast, transistors slow: ss, 27 C, 3.3 V, res and cap bcs, hbt wcs
     - 12.25 dB
     - 2.91 dB
     - 9.34 dB
     - 1.398 V
     - off dump cascode, high gain, code 00000

Every block worked at every crossing and every row that ``conv`` feeds was met: high
gain at least 6 dB, a step of 8 to 12 dB, and no HBT over 1.5 V. The step at fast and
hot on low supply (8.42 dB) sits below the 9 to 11 dB aimed at on the schematic but
inside the row. There the quad's emitter resistance is small against R_E (fast
transistors, low rsil), so the linearity range's larger current buys less
transconductance. No case was kept as a row of the project's own configuration,
because none stopped working or missed a row.

The same run printed the linearity-range tail current at tt with vddd at both ends
of its range: 13.320 mA at 1.08 V and 13.320 mA at 1.32 V. RANGE only selects, and
its level does not set any current.

Not run at the crossings: the stability check, the kick, power, noise and trim
benches, and the extracted core.
