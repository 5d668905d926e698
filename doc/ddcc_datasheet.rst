.. =============================================================================
.. ddcc_datasheet.rst    Datasheet of the 0.5 V DDCC core
.. =============================================================================

=====================================
ddcc: 0.5 V bulk-driven DDCC core
=====================================

1 Design
========

The core is a differential difference current conveyor for a 0.5 V supply on SKY130. It realises the port relations of the DDCC paper (Extremely low-voltage low-power differential difference current conveyor using multiple-input bulk-driven technique, section 2, equation 5)::

    Vx = Vy1 - Vy2 + Vy3        Iz = Ix        Iy1 = Iy2 = Iy3 = 0

Each y input reaches the bulk of a PMOS input device through a resistor R_L in parallel with a MIM capacitor C_B. Side A (bulk BA) takes Y1 and Y3, side B (bulk BB) takes Y2 and X. The gates of the input devices sit at a bias VG, their sources at VDD, and no tail device is used. An NMOS mirror M9, M10 folds the two sides into the gain node GN, which drives the NMOS follower M15 at X. The loop forces BA and BB equal, so X follows Y1 - Y2 + Y3. M16 copies the current of M15 to Z.

The bias current IB is sunk from the IB pin. It is the drain current of the replica halves M5 and M6, which share the wells of the input devices, so the pair current follows IB and the input common mode. The sizes were chosen by hand calculation and ngspice runs (section 4). They are written once in ``design/ddcc.sizes.toml``, from which the schematic and the layout are both built.

The bias DAC is not part of this core yet. A bench current source gives IB = code x IREF / 16.

2 Ports
=======

The core has the following ports, all labelled on metal in the top cell ``ddcc``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 0.5 V analog supply
   * - VSS
     - supply
     - ground and substrate
   * - Y1, Y3
     - input
     - non-inverting voltage inputs, to bulk BA
   * - Y2
     - input
     - inverting voltage input, to bulk BB
   * - X
     - inout
     - follower output and current input
   * - Z
     - output
     - current output, Iz = Ix
   * - IREF
     - input
     - 8 nA reference current into the block, for the fixed bias of the x stage and the loops
   * - IB
     - input
     - bias current sunk from the block, 8 nA at code 16

3 Circuit
=========

The devices are listed below by group. Widths are totals over all fingers. Every MOS is ``sky130_fd_pr__pfet_01v8_lvt`` or ``sky130_fd_pr__nfet_01v8_lvt``, the resistors are ``sky130_fd_pr__res_xhigh_po_0p35`` and the capacitors ``sky130_fd_pr__cap_mim_m3_1``.

.. list-table::
   :header-rows: 1
   :widths: 18 30 16 36

   * - devices
     - connection
     - W/L (um), nf
     - role
   * - M1, M2
     - PMOS, gate VG, drain GN, bulk BA
     - 50/20, 2
     - side A input halves
   * - M3, M4
     - PMOS, gate VG, drain DB, bulk BB
     - 50/20, 2
     - side B input halves
   * - M5, M6
     - PMOS, gate VG, drain IB, bulk BA and BB
     - 50/20, 2
     - replica halves, carry IB
   * - M9, M10
     - NMOS mirror, diode at DB, output GN
     - 40/20, 2
     - load and fold to the gain node
   * - M15, M16
     - NMOS, gate GN, drains X and Z
     - 24/4, 6
     - follower and Z copy
   * - M17, M18
     - PMOS, gate VGP, drains X and Z
     - 80/2, 10
     - current sources of X and Z
   * - R1 to R4
     - Y1-BA, Y2-BB, Y3-BA, X-BB
     - L = 2000
     - MIBD DC path, about 15 MOhm each
   * - C1 to C4
     - top plate on BA or BB
     - 22 x 22
     - MIBD capacitors, about 1 pF each
   * - CC
     - top plate on GN, bottom on X
     - 50 x 50 in area
     - Miller capacitor, about 5 pF
   * - MN0
     - NMOS diode at IREF
     - 8/4, 4
     - reference of MA3, MB3 and MNP
   * - MA1, MA1C
     - NMOS diode at IB and its copy to EA
     - 2/8, 2 and 1/8, 1
     - take the excess of M5 and M6 over IB
   * - MAE, MAF
     - PMOS mirror from EA into VG
     - 8/6, 1 and 32/6, 4
     - pull VG up by the excess
   * - MA3, MA4
     - NMOS sink from IREF and PMOS diode at VG
     - 20/20, 5 and 1/12, 1
     - pull VG down, hold VG near VDD at ff_hot
   * - MNP, MBP
     - NMOS sink from IREF at NP, PMOS replica at VGP
     - 4/4, 2 and 16/2, 2
     - replica of M17 and M18, about 4 nA
   * - MB1, MB1C, MBE, MBF, MB3, MB4
     - as MA1 to MA4, around MBP
     - 2/8, 1/8, 8/6, 8/6, 2/20 and 4/16, one finger each but MB1
     - replica loop of VGP, with k = 1/2

4 Hand calculation
==================

4.1 Bias
--------

At 0.5 V the source-gate voltage of an lvt PMOS at a few nA spans about 0.01 V (ff, 75 C, bulk at 0.25 V) to 0.34 V (ss, 0 C) over the corners. A diode-connected replica would leave its copies unsaturated at ff_hot, and a replica sized for ff_hot would leave the IB sink without headroom at ss_cold. The replica loop therefore holds the replica's drain at one NMOS VGS (0.2 V to 0.35 V): the current of M5 and M6 above IB runs in the diode MA1, and its copy, mirrored by MAE and MAF, raises VG until the excess balances the fixed sink MA3 against MAF and MA4. The excess is (I_MA3 - I_MA4)/k with k = 2 (MA1C is half of MA1, MAF four times MAE). MA3 carries 5.9 nA at tt, so the excess is about 3 nA and M5 and M6 carry about 11 nA at code 16. A strong MA3 was chosen for supply rejection (section 6), at the cost of this excess.

The VG node carries the gates of six large PMOS, about 14 pF, and is the dominant pole of the loop. Its unity-gain frequency is k gm_r / (2 pi C_VG) with gm_r of M5 and M6 (233 nS at tt), about 5.3 kHz, and the pole of the IB node (gm_MA1 = 80 nS on about 0.3 pF, 42 kHz) stays far above it. The loop was a two-stage amplifier in an earlier draft, which relaxed in a transient run at every corner; the present loop holds a constant X over 30 ms at all three corners.

4.2 Gain
--------

At tt each input half carries 5.5 nA with gm = 117 nS, gmb = 40.2 nS and gds = 0.61 nS; M10 has gds = 2.07 nS, and M15 carries 23 nA with gm = 696 nS (ngspice operating point of the schematic). R_L of 2000 um at 2000 ohm per square over an effective width of 0.27 um is 14.8 MOhm.

* First stage from Y1: gm = 2 x 40.2 nS x 1/2 (DC weight) = 40.2 nS into g_GN = 2 x 0.61 + 2.07 = 3.28 nS, a gain of 12.2.
* Second stage for a Y1 step: X sees gds15 + gds17 = 13.9 nS and, through R4 to a bulk that moves by half of X, 1/(2 R_L) = 33.8 nS, a gain of 696/47.7 = 14.6.
* Loop gain 178, so the gain error from Y1 is 1/179 = 0.56 % (0.54 % in ngspice). For a Y2 step the bulk BB stays still, X sees 1/R_L = 67.6 nS, the loop gain is 104 and the error 0.95 % (0.97 % in ngspice).

4.3 Bandwidth
-------------

C_B (0.97 pF) and the gate-to-bulk capacitance of the three devices on each bulk (about 6.3 pF) set the high-frequency weight of an input to 0.12 against 0.5 at DC, with the transition near 2.6 kHz. Near 1.4 kHz the weight is about 0.44, so the loop transconductance is 80 nS x 0.44 = 35 nS, and with C_C = 5 pF the loop crosses unity near 1.1 kHz. The X pole (gm15/C_L = 11 kHz) stays far above it. ngspice gives a -3 dB frequency of 1.75 kHz at tt, so this estimate is low by a third.

4.4 Offset
----------

The kit's mismatch coefficients are 10.89 mV um for the lvt PMOS and 5.456 mV um for the lvt NMOS, per device.

* Input sides of 2000 um2: sigma(dVth) = 10.89 x sqrt(2)/sqrt(2000) = 0.344 mV, referred to the bulk by gm/gmb = 2.90 and to X by the DC weight of 2: 2.0 mV.
* Loads of 800 um2: sigma(dVth) = 0.273 mV, a current error of 325 nS x 0.273 mV = 89 pA, referred to the bulk by 80 nS and to X by 2: 2.2 mV.
* Together 3.0 mV sigma, so 9 mV at 3 sigma against 15 mV. The 40-sample runs give 2.2 mV sigma, so this estimate is high by a third.

4.5 MIBD path
-------------

The source-bulk junction of each bulk-driven device is forward biased by about 0.25 V. With VDD on the inner strip of each two-finger device, ngspice gives about 0.26 mV of bulk shift at ff_hot and about 0.01 mV at tt, well inside the 5 mV that the plan sets, so R_L could be chosen for loop gain alone.

5 Results
=========

The figures below are from commit f0fada8. The extracted figures were printed by ``signoff run signoff/ddcc.toml`` (verdict SIGNOFF OPEN, with drc, lvs and pex passing and every binding row met), the schematic figures by ``signoff sim signoff/ddcc.toml BENCH --schematic --corner C``. Supply current is at code 16 unless marked.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - netlist
   * - supply current (nA)
     - at most 100
     - 92.8
     - 95.2
     - 94.0
     - extracted
   * - supply current at code 31 (nA)
     - stretch, 100
     - 115.1
     - 117.5
     - 112.7
     - extracted
   * - voltage gain error (%)
     - at most 2
     - 0.970
     - 0.929
     - 1.287
     - extracted
   * - current gain error (%)
     - at most 3
     - 0.580
     - 0.580
     - 0.728
     - extracted
   * - follower bandwidth (Hz)
     - at least 1000
     - 1665
     - 1594
     - 1880
     - extracted
   * - follower peaking (dB)
     - at most 1.5
     - 0.070
     - 0.145
     - 0.176
     - extracted
   * - PSRR at 100 Hz (dB)
     - at least 40
     - 58.7
     - 51.7
     - 41.4
     - extracted
   * - offset, mean -3 sigma and +3 sigma (mV)
     - within 15
     - -9.7, 9.3
     - -9.6, 9.6
     - -10.3, 8.6
     - extracted, 40 samples
   * - smallest saturation margin (mV)
     - none
     - 74.8
     - 5.3
     - 69.8
     - extracted
   * - bulk shift BA and BB (mV)
     - plan: 5
     - 0.018, 0.018
     - 0.018, 0.018
     - 0.269, 0.270
     - extracted
   * - Iz at Ix = 0 over the y sweeps (nA)
     - own stretch, 0.3
     - 4.09
     - 3.70
     - 4.64
     - extracted
   * - y input current over the y sweeps (nA)
     - own stretch, 0.3
     - 3.39
     - 2.96
     - 3.98
     - extracted
   * - area (um2)
     - stretch, 10000
     - 39763
     -
     -
     - layout

The schematic gives within a few percent the same figures (supply current 92.8, 95.0 and 94.1 nA, voltage gain error 0.969, 0.926 and 1.284 %, bandwidth 1752, 1675 and 1986 Hz), except the offset, whose sigma is 2.2 mV on the schematic and about 3.2 mV after extraction.

The saturation margin is VDS - 4 UT over every device whose current is a copy or a signal. The diodes and the pull-ups MA4, MAF, MB4 and MBF of the VG and VGP nodes are left out, because they sit at VSD = VSG by design and reach about 20 mV at ff_hot. Its smallest value at ss_cold (5.3 mV) is at the drain of MA1C, one PMOS VSG below VDD.

Rows that this core does not meet are the stretch rows above and the rows whose benches are not built yet (thd, noise, input_range, dac_dnl). They stand in ``signoff/pending``.

6 Supply rejection
==================

With the NMOS x stage the gain node is referenced to VSS, so the compensation capacitor no longer carries the supply ripple. In ngspice the gain node moves by less than 0.5 % of the ripple at 100 Hz, and the current that C_C (5 pF) then carries is below 2 pA per volt of ripple. The ripple reaches X instead through the input devices themselves: their sources move with VDD while their bulks stay at the inputs. A split-supply AC run at tt, with the ripple on one group of devices at a time, gives 0.117 V/V at X from the input pair alone, 0.116 V/V from the replica halves alone, and 0.101 V/V each from M17, M18 and from their bias loop, which cancel in pairs to 1.08 mV/V.

The hand calculation at tt takes the pair path of 0.117 V/V as the error that the VG loop must remove. Its loop gain at 100 Hz is the unity-gain frequency over 100 Hz, 5.3 kHz / 100 Hz = 53, so Vx/VDD = 0.117/54 = 2.2 mV/V, or 53 dB. The transient bench gives 59.3 dB on the schematic and 58.7 dB after extraction, so the hand calculation is 6 dB (a factor of 2) pessimistic, and the pair path itself comes from the split-supply run, not from hand. The AC analysis at 100 Hz gives the same figure as the transient bench to within 0.05 dB on the schematic at tt and ff_hot.

At ff_hot the replica sits at about 20 mV of VSG, so MAF, which pulls VG up, works in triode with an output conductance of about 80 nS and lowers the loop gain. The sink MA3 was made stronger (five fingers) to raise it, which moved the extracted PSRR at ff_hot from 38.8 dB (MA3 of 8/20 in four fingers, commit 02b875c) to 41.4 dB (20/20 in five fingers), at the cost of about 3 nA more replica current.

The psrr bench takes 250 s (tt), 400 s (ff_hot) and 670 s (ss_cold) for 15 ms on the extracted netlist on this machine, one thread a run, with Gear integration, which halved the time against the trapezoidal rule at the same figure.

7 Tables and predictions
========================

7.1 Tables
----------

``python3 -m mikbody tables`` sweeps ``sky130_fd_pr__pfet_01v8_lvt`` and ``sky130_fd_pr__nfet_01v8_lvt`` in ngspice with the kit's continuous models at tt, ss_cold and ff_hot, each as two fingers with the source strip inside and drawn source and drain areas, as the layout draws an input half. The grid is |VGS| from 0 to 0.6 V in 10 mV steps, 18 values of |VDS| from 5 mV to 0.6 V, VSB from -0.3 V (forward bias) to 0.3 V in 25 mV steps, six finger widths from 1 to 25 um and ten lengths from 0.35 um (PMOS) or 0.15 um (NMOS) to 20 um. Each point holds ID, gm, gmb, gds, the gate, drain and bulk capacitances, the junction capacitances and the source and drain junction currents. One ngspice run a length and corner, one thread a run, 60 runs in 49 s on the 8 cores of this machine (this session, commit a38f292); the tables are cached in build/tables under a key of kit path, corner, device and grid. The resistor and MIM capacitor of the kit are fitted from two lengths and two sides at each corner.

A table value is checked against a separate op run of the same device at three points off the middle of each axis, in forward and reverse bulk bias, to 1e-5 of the value (tests/test_tables.py), and the current's own slope over the gate step against the table's gm/ID to 15 %.

.. image:: figures/pfet_gm_gmb_id.png
   :width: 480

.. image:: figures/nfet_gm_id.png
   :width: 480

The plots come from ``PYTHONPATH=. python3 doc/figures/tables_plot.py`` on the tables of commit a38f292. An input half (25 um fingers, L = 20 um, 5.5 nA) works at gm/ID of 21.1, 22.4 and 19.1 /V and gmb/ID of 7.27, 7.69 and 6.61 /V (tt, ss_cold, ff_hot), at |VGS| of 0.211, 0.354 and 0.024 V. M15 at 23 nA works at gm/ID of 29.8, 32.2 and 26.1 /V.

7.2 Design equations
--------------------

``mikbody/equations.py`` holds one function for each equation of the DDCC paper, section 2, and for each figure the design review added. tests/test_equations.py checks each against a hand calculation written in the test.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - equation
     - function
     - what it gives
   * - (1), (9)
     - input_transconductance, hf_weight, dc_weight, input_weight
     - the weight C_Bi/C_TOT of an input at high frequency and R_TOT/R_i at DC, and gm_i
   * - (2)
     - total_capacitance
     - C_TOT with the channel-to-bulk and junction capacitance of every device on the bulk node
   * - (3)
     - bulk_voltage
     - the bulk voltage from the weighted inputs
   * - (4)
     - noise_scaling
     - the input-referred noise power over that of a plain bulk input
   * - (6) to (8)
     - open_loop_gain, voltage_transfer, side_coefficients, gain_errors, x_conductance
     - the loop gain and the DC error of each y input, with the DC path R_L from X into bulk BB
   * - (10)
     - current_transfer
     - Iz/Ix with the share of Ix that the finite loop gain leaves in the conductances of X
   * - (11) to (13)
     - mirror_pole, miller_pole, output_pole
     - the three poles
   * - (14)
     - follower_bandwidth
     - the unity-gain frequency of the loop
   * - (15)
     - thermal_noise_density, shot_noise
     - the input-referred thermal noise in weak inversion; flicker noise is not modelled
   * - (16)
     - x_resistance
     - the resistance at X raised by the loop
   * - pole budget with peaking (R7)
     - loop_response, closed_loop_figures
     - Vx/Vy1 of a six-node nodal model (both bulk nodes, VG, the mirror diode, the gain node and X), its -3 dB frequency and peaking
   * - PSRR at 100 Hz (R1)
     - replica_loop_gain, replica_residual, copy_ripple, psrr_db
     - the ripple at X through the input pair and the copies, less what the VG and VGP loops remove
   * - bulk shift (R2)
     - bulk_shift
     - the forward junction current through every R_L on a bulk node
   * - saturation margin (R3, R4)
     - saturation_margin
     - VDS - 4 UT of every device whose current is a copy or a signal
   * - offset budget (R7)
     - pelgrom_sigma, pair_sigma, offset_sigma, systematic_offset
     - one sigma over the input halves, replica halves and mirror, and the systematic offset of the mirror

``python3 -m mikbody predict`` solves the operating point of the conveyor from the tables at codes 16 and 31 (the node voltages of the op bench to within 2 mV, tests/test_predict.py) and evaluates these functions at each corner.

7.3 Predictions against ngspice
-------------------------------

``python3 -m mikbody compare`` runs the six benches on the schematic with ``signoff sim signoff/ddcc.toml BENCH --schematic``, reads the extracted figures of the last ``signoff run``, and writes reports/predictions.md with the predicted, schematic and extracted value of every figure at every corner. The figures below are from that report, made at commit 7f5a9ca (predict 25 s, compare 7.5 min on 8 cores). The error is the prediction less the ngspice value; the median and worst are over the three corners and both netlists.

.. list-table::
   :header-rows: 1
   :widths: 28 18 14 14 26

   * - figure
     - tolerance
     - median error
     - worst error
     - worst at
   * - supply current, code 16
     - 5 %
     - 0.09 %
     - 0.25 %
     - ss_cold, extracted
   * - supply current, code 31
     - 5 %
     - 0.04 %
     - 0.21 %
     - ss_cold, extracted
   * - voltage gain error
     - 30 %
     - 0.97 %
     - 2.0 %
     - ff_hot, extracted
   * - current gain error
     - 30 %
     - 2.3 %
     - 2.8 %
     - ss_cold, extracted
   * - follower bandwidth
     - 25 %
     - 2.8 %
     - 6.1 %
     - ff_hot, extracted
   * - follower peaking
     - 0.5 dB
     - 0.04 dB
     - 0.07 dB
     - ff_hot, extracted
   * - PSRR at 100 Hz
     - 6 dB
     - 0.8 dB
     - 3.5 dB
     - tt, extracted
   * - offset, mean - 3 sigma
     - 35 %
     - 17 %
     - 22 %
     - tt, schematic
   * - offset, mean + 3 sigma
     - 35 %
     - 26 %
     - 56 %
     - ff_hot, schematic (miss)
   * - smallest saturation margin
     - 10 mV
     - 0.25 mV
     - 1.3 mV
     - ff_hot, extracted
   * - bulk shift BA
     - 50 % or 5 uV
     - 1.0 %
     - 50 % (8.9 uV)
     - ss_cold, extracted
   * - bulk shift BB
     - 50 % or 5 uV
     - 0.8 %
     - 50 % (8.7 uV)
     - ss_cold, extracted

The tolerances are set by what each model leaves out: the supply current and the operating point come from the same tables as the benches' devices, so 5 %; the gain errors and the bandwidth rest on a small-signal model without the layout's wiring capacitance, so 25 to 30 %; the peaking is a difference of two large numbers and the PSRR a residual of two loops, so they are held in dB.

The one miss is the upper offset bound on the schematic. The prediction sums the kit's Pelgrom coefficients over every matched pair to a sigma of 2.98 mV (tt), while the 40 fixed-seed samples of the offset row give 2.2 mV on the schematic and 3.2 mV after extraction. The same bench with 300 samples (``signoff sim signoff/ddcc.toml offset --schematic --samples 300 --corner C``, this session) gives a sigma of 2.95, 2.99 and 2.91 mV and bounds of -8.17 and +9.54 mV (tt), -8.08 and +9.88 mV (ss_cold) and -8.64 and +8.84 mV (ff_hot), within 5 % of the predicted -8.48 and +9.41, -8.33 and +9.78, -9.00 and +8.68 mV. The 40-sample schematic draw lies low by about 2.3 standard errors of a sigma estimate. The comparison stays against the rows' own 40 samples, so the miss stays in signoff/pending as prediction:offset_high.

The bulk shift after extraction at tt and ss_cold is about 18 uV against a predicted 9 to 11 uV and a schematic 9 to 11 uV. The extracted netlist holds junctions and well devices that the schematic and the tables do not; which of them carries the extra 7 to 9 uV was not traced. At 75 C, where the shift is largest, the prediction is within 1 % of both netlists.

What is not compared: the noise figure (93.7, 87.4 and 100.2 uVrms from 1 Hz to 1 kHz, thermal noise only, no flicker noise) has no bench yet; the thd, input range and DAC rows have no prediction; the poles and loop gains that predict prints besides the binding figures are not compared one by one, only through the bandwidth, peaking and gain errors that they set.
