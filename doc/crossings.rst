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
of its range: 13.320 mA at 1.08 V and 13.320 mA at 1.32 V. It varied RANGE's high
level only. RANGE's low level does set a current: the bias block's translators source
0.16 to 0.34 mA out of the pin held at 0 V through the benches' 1 kohm (an op scan
outside the project), and with an sg13g2_buf_1 driver the pin sits at 0.36 to 0.45 V
(``doc/design_notes.rst``, "RANGE driven by a standard cell").

Not run at the crossings: the stability check, the kick, power, noise and trim
benches, and the extracted core.

Supply and temperature grid
---------------------------

``make crossings-grid`` runs ``conv`` at every end and the middle of the supply and
temperature ranges with typical, slow and fast transistors, each with its own
passives (tt with typical, ss with wcs, ff with bcs res, cap and hbt), on the
schematic netlists of all five blocks. The run below was made on commit 0b1d656,
the buffer's and the DAC's cascoded sinks included. The largest V_CE with the LO off
is the largest over the operating points of the four ``conv`` cases.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 10 10 10 12 12 18

   * - Transistors and passives
     - VCC
     - Temperature
     - High gain
     - Linearity
     - Step
     - Largest V_CE, LO on
     - Largest V_CE, LO off
     - Device at the largest V_CE, LO on
   * - tt
     - 3.0 V
     - -40 C
     - 17.67 dB
     - 7.96 dB
     - 9.71 dB
     - 1.376 V
     - 1.303 V
     - ``xdut.xcore.xq11a``
   * - tt
     - 3.0 V
     - 27 C
     - 15.70 dB
     - 6.81 dB
     - 8.89 dB
     - 1.319 V
     - 1.251 V
     - ``xdut.xcore.xq11a``
   * - tt
     - 3.0 V
     - 85 C
     - 13.79 dB
     - 5.32 dB
     - 8.47 dB
     - 1.271 V
     - 1.206 V
     - ``xdut.xcore.xq11a``
   * - tt
     - 3.3 V
     - -40 C
     - 17.73 dB
     - 8.07 dB
     - 9.66 dB
     - 1.397 V
     - 1.323 V
     - ``xdut.xcore.xq11a``
   * - tt
     - 3.3 V
     - 27 C
     - 16.15 dB
     - 6.95 dB
     - 9.21 dB
     - 1.344 V
     - 1.276 V
     - ``xdut.xcore.xq13a``
   * - tt
     - 3.3 V
     - 85 C
     - 14.95 dB
     - 5.49 dB
     - 9.46 dB
     - 1.307 V
     - 1.240 V
     - ``xdut.xcore.xq13a``
   * - tt
     - 3.6 V
     - -40 C
     - 18.41 dB
     - 8.15 dB
     - 10.25 dB
     - 1.423 V
     - 1.351 V
     - ``xdut.xcore.xq11a``
   * - tt
     - 3.6 V
     - 27 C
     - 17.47 dB
     - 7.07 dB
     - 10.40 dB
     - 1.394 V
     - 1.322 V
     - ``xdut.xcore.xq13a``
   * - tt
     - 3.6 V
     - 85 C
     - 15.64 dB
     - 5.66 dB
     - 9.98 dB
     - 1.413 V
     - 1.333 V
     - ``xdut.xcore.xq13a``
   * - ss
     - 3.0 V
     - -40 C
     - 16.98 dB
     - 7.38 dB
     - 9.60 dB
     - 1.391 V
     - 1.317 V
     - ``xdut.xcore.xq13a``
   * - ss
     - 3.0 V
     - 27 C
     - 14.86 dB
     - 6.03 dB
     - 8.82 dB
     - 1.337 V
     - 1.266 V
     - ``xdut.xcore.xq11a``
   * - ss
     - 3.0 V
     - 85 C
     - 12.63 dB
     - 4.28 dB
     - 8.35 dB
     - 1.291 V
     - 1.224 V
     - ``xdut.xcore.xq11a``
   * - ss
     - 3.3 V
     - -40 C
     - 17.04 dB
     - 7.49 dB
     - 9.55 dB
     - 1.412 V
     - 1.334 V
     - ``xdut.xcore.xq13a``
   * - ss
     - 3.3 V
     - 27 C
     - 15.13 dB
     - 6.16 dB
     - 8.97 dB
     - 1.361 V
     - 1.289 V
     - ``xdut.xcore.xq11a``
   * - ss
     - 3.3 V
     - 85 C
     - 13.45 dB
     - 4.45 dB
     - 8.99 dB
     - 1.323 V
     - 1.256 V
     - ``xdut.xcore.xq11a``
   * - ss
     - 3.6 V
     - -40 C
     - 17.52 dB
     - 7.57 dB
     - 9.94 dB
     - 1.437 V
     - 1.359 V
     - ``xdut.xcore.xq13a``
   * - ss
     - 3.6 V
     - 27 C
     - 16.21 dB
     - 6.28 dB
     - 9.92 dB
     - 1.398 V
     - 1.326 V
     - ``xdut.xcore.xq11a``
   * - ss
     - 3.6 V
     - 85 C
     - 14.62 dB
     - 4.61 dB
     - 10.02 dB
     - 1.396 V
     - 1.299 V
     - ``xdut.xbalun.xq2``
   * - ff
     - 3.0 V
     - -40 C
     - 18.07 dB
     - 8.21 dB
     - 9.87 dB
     - 1.362 V
     - 1.295 V
     - ``xdut.xcore.xq11a``
   * - ff
     - 3.0 V
     - 27 C
     - 16.23 dB
     - 7.22 dB
     - 9.01 dB
     - 1.305 V
     - 1.242 V
     - ``xdut.xcore.xq13a``
   * - ff
     - 3.0 V
     - 85 C
     - 14.61 dB
     - 5.93 dB
     - 8.68 dB
     - 1.258 V
     - 1.195 V
     - ``xdut.xcore.xq11a``
   * - ff
     - 3.3 V
     - -40 C
     - 18.13 dB
     - 8.32 dB
     - 9.81 dB
     - 1.383 V
     - 1.316 V
     - ``xdut.xcore.xq13a``
   * - ff
     - 3.3 V
     - 27 C
     - 16.85 dB
     - 7.35 dB
     - 9.50 dB
     - 1.330 V
     - 1.267 V
     - ``xdut.xcore.xq11a``
   * - ff
     - 3.3 V
     - 85 C
     - 16.00 dB
     - 6.10 dB
     - 9.90 dB
     - 1.305 V
     - 1.231 V
     - ``xdut.xcore.xq13a``
   * - ff
     - 3.6 V
     - -40 C
     - 18.98 dB
     - 8.40 dB
     - 10.57 dB
     - 1.411 V
     - 1.344 V
     - ``xdut.xcore.xq13a``
   * - ff
     - 3.6 V
     - 27 C
     - 18.09 dB
     - 7.48 dB
     - 10.62 dB
     - 1.433 V
     - 1.341 V
     - ``xdut.xcore.xq13a``
   * - ff
     - 3.6 V
     - 85 C
     - 15.18 dB
     - 6.28 dB
     - 8.90 dB
     - 1.458 V
     - 1.361 V
     - ``xdut.xcore.xq13a``

No HBT exceeds 1.5 V at any point of the grid. The largest V_CE, 1.458 V, is on the
core's off dump cascodes in high gain with fast transistors at 3.6 V and 85 C, with
the LO swing on their bases. With the LO off the largest there is 1.361 V. The gain step stays between 8.35 dB
(ss, 3.0 V, 85 C) and 10.62 dB. On the extracted core the rows ``vce_max`` and
``vce_lo_off`` judge the same figures at the four sign-off corners, and the rows
``vce_max_hot_high_supply``, ``vce_lo_off_hot_high_supply`` and ``range_change_vce_hot_high_supply`` of
``signoff/eismixer.toml`` hold them at 3.6 V and 85 C.
