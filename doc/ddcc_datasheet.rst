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

The bias current IB is sunk from the IB pin. It is the drain current of the replica halves M5 and M6, which share the wells of the input devices, so the pair current follows IB and the input common mode. The sizes are chosen by ``mikbody size`` from the limits, the tables and the targets of ``design/ddcc.toml`` (section 10). They are written once in ``design/ddcc.sizes.toml``, from which the schematic, the layout's device table and the benches are built. The landed sizes are those of section 11.2. Sections 3 to 9 describe the hand-chosen core of earlier commits, whose sizes and figures do not hold for the landed core; of these, only sections 5, 8.1, 8.2 and 8.6 give figures of the landed core.

The bias DAC is not part of this core yet. A bench current source gives IB = (16 + code) x IREF / 32, from 4.25 nA at code 1 to 11.75 nA at code 31, which is the mapping the DAC will build (section 8).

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
     - 0.5 V analog supply; the rows are claimed at 0.5 V, and 0.475 V and 0.525 V are checked at ss_cold and ff_hot only (section 11.3)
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
     - bias current sunk from the block, IB = (16 + code) x IREF / 32, 8 nA at code 16

3 Circuit
=========

The devices are listed below by group, with the hand-chosen sizes of an earlier core (section 1); the landed sizes are those of section 11.2, and the wells of the PMOS outside the input array those of section 11.1. The table gives each device's width summed over its fingers, while ``design/ddcc.sizes.toml`` gives the width of one finger. Every MOS is ``sky130_fd_pr__pfet_01v8_lvt`` or ``sky130_fd_pr__nfet_01v8_lvt``, the resistors are ``sky130_fd_pr__res_xhigh_po_0p35`` and the capacitors ``sky130_fd_pr__cap_mim_m3_1``.

.. list-table::
   :header-rows: 1
   :widths: 18 30 16 36

   * - devices
     - connection
     - W/L (um), nf
     - role
   * - M1, M2
     - PMOS, gate VG, drain GN, bulk BA
     - 24/20, 2
     - side A input halves
   * - M3, M4
     - PMOS, gate VG, drain DB, bulk BB
     - 24/20, 2
     - side B input halves
   * - M5, M6
     - PMOS, gate VG, drain IB, bulk BA and BB
     - 16/20, 2
     - replica halves, carry IB and the excess; the input halves carry 1.5 times their current
   * - M9, M10
     - NMOS mirror, diode at DB, output GN
     - 40/20, 2
     - load and fold to the gain node
   * - M15, M16
     - NMOS, gate GN, drains X and Z
     - 24/8 and 24.18/8, 3
     - follower and Z copy, the copy 0.75 % wider (section 9.2)
   * - M17, M18
     - PMOS, gate VGP, drains X and Z
     - 72/4 and 72.54/4, 9
     - current sources of X and Z, about 20 nA, the Z side 0.75 % wider
   * - R1 to R4
     - Y1-BA, Y2-BB, Y3-BA, X-BB
     - L = 2000
     - MIBD DC path, about 15 MOhm each
   * - C1 to C4
     - top plate on BA or BB
     - 14 x 14
     - MIBD capacitors, about 0.4 pF each
   * - CC
     - top plate on GN, bottom on X
     - 50 x 50 in area
     - Miller capacitor, about 5 pF
   * - MN0
     - NMOS diode at IREF
     - 8/4, 4
     - reference of MNP and MB3
   * - MA1, MA1C, MAD
     - NMOS diode at IB and its copies to EA and NA
     - 2/8, 2 and 1/8, 1 each
     - take the excess of M5 and M6 over IB
   * - MAE, MAF
     - PMOS mirror from EA into VG
     - 1/6, 1 and 2/6, 2
     - pull VG up by the excess
   * - MFP, MNA, MA3
     - PMOS from VGP into NA, NMOS diode at NA, its copy at VG
     - 4/4, 1; 2/20, 1; 2/20, 1
     - pull VG down by a fixed current less half the excess
   * - MNP, MBP
     - NMOS sink from IREF at NP, PMOS replica at VGP
     - 4/4, 2 and 16/4, 2
     - replica of M17 and M18, about 4.4 nA
   * - MB1, MB1C, MBE, MBF, MB3
     - as MA1, MA1C, MAE, MAF around MBP, and the sink of VGP
     - 2/8, 1/8, 1/6, 1/6, 1/20, one finger each but MB1
     - replica loop of VGP, with k = 1/2

4 Hand calculation
==================

4.1 Bias
--------

At fixed current density the VG of the lvt pair spans 0.32 V over the corners, from about 0.10 V at ss_cold to 0.43 V at ff_hot (tables of section 7, bulk forward biased by 0.25 V). A device that drives VG needs 4 UT, 94 mV at 0 C and 120 mV at 75 C, so VG has a window of 0.29 V at most, narrower than the corner spread alone. The code adds to it: IB = code x IREF / 16 (31:1) moves VG by another 0.14 V at ff_hot. The core therefore narrows the code's range to IB = (16 + code) x IREF / 32 (2.76:1) and sets the replica density so that VG lies between 0.085 V (ss_cold, code 31) and 0.454 V (ff_hot, code 1), and both devices that drive VG are set by the loop rather than copying a fixed current.

The excess of M5 and M6 over IB runs in the diode MA1. MA1C copies half of it to the mirror MAE, MAF (1:2), which pulls VG up by the excess, and MAD copies the other half out of NA, where MFP feeds a fixed 1.5 nA from the VGP line into the diode MNA. MA3 copies MNA and pulls VG down by the fixed current less half the excess. The loop settles where MAF and MA3 carry equal currents, at an excess of about 1 nA, so M5 and M6 carry 4.5 nA each and the input halves 6.8 nA at code 16 (tt). A rising VG lowers the excess, which weakens MAF and strengthens MA3 alike, so the loop's transconductance into VG is 1.5 times the excess mirror's. The VG node carries the gates of the six halves, about 3 pF, and is the loop's dominant pole. The loops of section 8 hold at least 24 dB of DC gain and 51 degrees of phase margin at every code and corner.

The VGP loop is that of the core of commit eb6df91 without its clamp diode MB4. MBP carries the 4 nA of MNP and its own excess, and M17, M18 copy it 4.5 times into X and Z, about 20 nA each. MB3 (1/20) sets the excess to about 0.25 nA, which keeps VGP between 0.107 V (ss_cold) and 0.443 V (ff_hot).

4.2 Gain
--------

On the schematic of commit be9b1b6, at tt and code 16, each input half carries 6.8 nA with gm = 136 nS, gmb = 45.7 nS and gds = 0.70 nS; M10 has gds = 2.54 nS, and M15 carries 20 nA with gm = 600 nS and gds = 5.26 nS, M17 gds = 3.97 nS (ngspice operating point of the schematic). R_L of 2000 um at 2000 ohm per square over an effective width of 0.27 um is 14.8 MOhm.

* First stage from Y1: gm = 2 x 45.7 nS x 1/2 (DC weight) = 45.7 nS into g_GN = 2 x 0.70 + 2.54 = 3.94 nS, a gain of 11.6.
* Second stage for a Y1 step: X sees gds15 + gds17 = 9.2 nS and, through R4 to a bulk that moves by half of X, 1/(2 R_L) = 33.8 nS, a gain of 600/43.0 = 14.0.
* Loop gain 162, so the gain error from Y1 is 1/163 = 0.61 % (0.64 % in the follower bench, and a loop gain of 160.5 by double injection). For a Y2 step the bulk BB stays still, X sees 1/R_L = 67.6 nS, the loop gain is 91 and the error 1.09 % (1.12 % in ngspice).

4.3 Bandwidth
-------------

The tables give a bulk node capacitance C_TOT of 2.24 pF at tt: both C_B of 0.98 pF and the channel-to-bulk and junction capacitance of the three halves on the bulk. The high-frequency weight of an input is then 0.44, so the loop transconductance is 2 x 45.7 nS x 0.44 = 40 nS, and with C_C = 5 pF the loop crosses unity at 1.28 kHz, as the double injection of section 8 gives. The X pole (gm15/C_L = 9.6 kHz) stays far above it. ngspice gives a -3 dB frequency of 2.0 kHz at tt, because the closed loop is not a single pole.

4.4 Offset
----------

The kit's mismatch coefficients are 10.89 mV um for the lvt PMOS and 5.456 mV um for the lvt NMOS, per device.

* Input sides of 960 um2: sigma(dVth) = 10.89 x sqrt(2)/sqrt(960) = 0.497 mV, referred to the bulk by gm/gmb = 2.97 and to X by the DC weight of 2: 2.95 mV.
* Loads of 800 um2: sigma(dVth) = 0.273 mV, a current error of 397 nS x 0.273 mV = 108 pA, referred to the bulk by 91 nS and to X by 2: 2.37 mV.
* Together 3.78 mV sigma, so 11.3 mV at 3 sigma against 15 mV. 300 samples of the offset bench on the schematic give 3.67, 3.70 and 3.63 mV (tt, ss_cold, ff_hot).

4.5 MIBD path
-------------

The source-bulk junction of each bulk-driven device is forward biased by about 0.25 V. With VDD on the inner strip of each two-finger device, ngspice gives about 0.17 mV of bulk shift at ff_hot and about 0.01 mV at tt, well inside the 5 mV that the plan sets, so R_L could be chosen for loop gain alone.

5 Results
=========

The figures below are of the landed core, from ``signoff run signoff/ddcc.toml`` at commit d8d6484 after ``make views predict`` (SIGNOFF PASS: drc, lvs and pex passing, every binding and own row met, the three faults caught); the bulk shifts and the two Z figures are read from the op and ports logs of that run. The schematic figures are from ``python3 -m mikbody compare --pending signoff/pending`` at the same commit (reports/predictions.md). Figures are at code 16 unless marked.

The table gives the figures after extraction.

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
     - 85.7
     - 86.3
     - 83.3
     - extracted
   * - supply current with IREF from VDD (nA)
     - own, 100
     - 93.7
     - 94.3
     - 91.3
     - extracted
   * - supply current at code 31 (nA)
     - stretch, 100
     - 101.4
     - 102.1
     - 98.9
     - extracted
   * - voltage gain error (%)
     - at most 2
     - 1.09
     - 1.00
     - 1.51
     - extracted
   * - current gain error (%)
     - at most 3
     - 0.125
     - 0.211
     - 0.059
     - extracted
   * - follower bandwidth (Hz)
     - at least 1000
     - 1474.2
     - 1423.3
     - 1411.5
     - extracted
   * - follower peaking (dB)
     - at most 1.5
     - 0.00
     - 0.00
     - 0.00
     - extracted
   * - peaking at codes 1, 2, 4, 8, 31 (dB)
     - own, 1.5
     - 0.28
     - 0.15
     - 0.39
     - extracted
   * - PSRR at 100 Hz (dB)
     - at least 40
     - 61.3
     - 56.8
     - 60.4
     - extracted
   * - offset, mean -3 sigma and +3 sigma (mV)
     - within 15
     - -11.50, 10.11
     - -11.44, 10.17
     - -11.64, 9.98
     - extracted
   * - bias tracking, codes 1 to 31 (%)
     - own, at least 90
     - 100.3
     - 101.6
     - 97.5
     - extracted
   * - smallest saturation margin, codes 1, 16, 31 (mV)
     - own, at least 0
     - 111.6
     - 68.8
     - 57.3
     - extracted
   * - bulk shift BA and BB (mV)
     - plan: 5
     - -0.024, -0.024
     - -0.028, -0.028
     - 0.111, 0.111
     - extracted
   * - current gain error, Z at 0.15 V and 0.35 V (%)
     - own, 3
     - 2.01, 2.01
     - 2.10, 2.22
     - 2.04, 1.57
     - extracted
   * - current gain error, Ix from -10 nA to +10 nA (%)
     - own, 3
     - 0.29
     - 0.31
     - 0.66
     - extracted
   * - Iz at Ix = 0 over the y sweeps (nA)
     - own stretch, 0.3
     - 3.72
     - 3.30
     - 4.29
     - extracted
   * - y input current over the y sweeps (nA)
     - own stretch, 0.3
     - 3.37
     - 2.94
     - 3.96
     - extracted
   * - area (um2)
     - stretch, 10000
     - 66450
     - 
     - 
     - layout

The schematic gives within 1 % the same supply current and voltage gain error (85.4, 86.2 and 82.8 nA; 1.089, 0.995 and 1.512 %), a bandwidth about 5 % higher (1549, 1495 and 1486 Hz) and PSRR of 59.8, 57.9 and 57.1 dB. The offset of the 40 fixed-seed samples is -11.64 to 10.17 mV after extraction and -10.72 to 9.64 mV on the schematic. On the core of commit be9b1b6, 300 schematic samples gave 3.63 to 3.70 mV sigma (section 4.4).

The saturation margin is VDS - 4 UT over every device whose current is a copy or a signal. The diodes MAE and MBE and the devices whose current the loops set (MAF, MA3 and MBF) are left out. A diode's VSD is its own VSG, so its copy errs only by the diode's own drain term, which the loop that sets its current takes up, and MAF, MA3 and MBF carry whatever current holds VG or VGP, so their function is judged by the DC gain of those loops, which CI holds at 20 dB and 45 degrees at codes 0, 1, 16 and 31 on the schematic and the extracted netlist (section 11.4). The op bench prints the VDS of all five in units of UT, and section 11.4 gives them at every corner and crossing.

Rows that this core does not meet are the stretch rows above and the rows whose benches are not built yet (thd, noise, input_range, dac_dnl). They stand in ``signoff/pending``.

6 Supply rejection
==================

With the NMOS x stage the gain node is referenced to VSS, so the compensation capacitor does not carry the supply ripple. The ripple reaches X through the input devices themselves: their sources move with VDD while their bulks stay at the inputs, and the VG loop removes what the replica halves see of it. On the core of commit f0fada8 a split-supply AC run at tt, with the ripple on one group of devices at a time, gave 0.117 V/V at X from the input pair alone and 0.116 V/V from the replica halves alone, and 0.101 V/V each from M17, M18 and from their bias loop, which cancelled in pairs to 1.08 mV/V. That run was not repeated on this core.

The psrr bench of commit 465ac6e gives 59.8, 51.3 and 58.2 dB (tt, ss_cold, ff_hot) on the schematic and 58.6, 50.8 and 57.1 dB after extraction, against 40 dB. PSRR depends on the balance of the fold. When the gain node GN sits away from the mirror diode DB, the input halves of the two sides work at different VSD and see the ripple differently. The x stage of commit be9b1b6 (24/4 in six fingers) left GN 3 to 12 mV below DB and gave 51.0 to 51.5 dB, a 48/8 x stage left it 17 to 25 mV below and gave 40.7 dB at ss_cold, and the kept 24/8 in three fingers holds it within 5 mV at code 16 (section 9.2). At ff_hot an earlier landed core gave 41.4 dB, because MAF worked in triode at 28 mV of VSD and the VG loop had 7.7 dB of DC gain; on the core of commit 465ac6e MAF keeps about 75 mV and the loop 37 dB at code 16. ``mikbody predict`` gives 62.9, 51.1 and 68.3 dB. The model does not carry the balance, and at ff_hot it is 10 dB above the bench (section 7.3).

The psrr bench took 367 s (tt), 549 s (ff_hot) and 624 s (ss_cold) for 15 ms on the extracted netlist in the sign-off run of commit be9b1b6 on this machine, one thread a run, with Gear integration.

7 Tables and predictions
========================

7.1 Tables
----------

``python3 -m mikbody tables`` sweeps ``sky130_fd_pr__pfet_01v8_lvt`` and ``sky130_fd_pr__nfet_01v8_lvt`` in ngspice with the kit's continuous models at tt, ss_cold and ff_hot, each as two fingers with the source strip inside and drawn source and drain areas, as the layout draws an input half. The grid is \|VGS\| from 0 to 0.6 V in 10 mV steps, 18 values of \|VDS\| from 5 mV to 0.6 V, VSB from -0.3 V (forward bias) to 0.3 V in 25 mV steps, seven finger widths from 1 to 25 um and ten lengths from 0.35 um (PMOS) or 0.15 um (NMOS) to 20 um. Each point holds ID, gm, gmb, gds, the gate, drain and bulk capacitances, the junction capacitances and the source and drain junction currents. One ngspice run a length and corner, one thread a run, 60 runs in 49 s on the 8 cores of this machine at commit a38f292, and in 67 s on six cores with the 12 um width added at commit be9b1b6; the tables are cached in build/tables under a key of kit path, corner, device and grid. The resistor and MIM capacitor of the kit are fitted from two lengths and two sides at each corner.

A table value is checked against a separate op run of the same device at three points off the middle of each axis, in forward and reverse bulk bias, to 1e-5 of the value (tests/test_tables.py), and the current's own slope over the gate step against the table's gm/ID to 15 %.

.. image:: figures/pfet_gm_gmb_id.png
   :width: 480

.. image:: figures/nfet_gm_id.png
   :width: 480

The plots come from ``PYTHONPATH=. python3 doc/figures/tables_plot.py`` on the tables of commit a38f292. An input half of that core (25 um fingers, L = 20 um, 5.5 nA) works at gm/ID of 21.1, 22.4 and 19.1 /V and gmb/ID of 7.27, 7.69 and 6.61 /V (tt, ss_cold, ff_hot), at \|VGS\| of 0.211, 0.354 and 0.024 V. M15 at 23 nA works at gm/ID of 29.8, 32.2 and 26.1 /V.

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

``python3 -m mikbody compare`` runs the benches of the predicted figures on the schematic with ``signoff sim signoff/ddcc.toml BENCH --schematic``, reads the extracted figures of the last ``signoff run``, and writes reports/predictions.md with the predicted, schematic and extracted value of every figure at every corner. The figures below are from that report, made at commit be9b1b6 after its sign-off run; the committed report is of the core of section 10 (commit 0335693 and its sign-off run), where PSRR at ff_hot (72.8 dB predicted against 60.5 dB on the schematic and 59.0 dB after extraction) and the offset's mean plus 3 sigma on the schematic miss their tolerances. The error is the prediction less the ngspice value; the median and worst are over the three corners and both netlists.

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
     - 0.06 %
     - 0.37 %
     - ss_cold, schematic
   * - supply current, code 31
     - 5 %
     - 0.05 %
     - 0.31 %
     - ss_cold, schematic
   * - voltage gain error
     - 30 %
     - 0.95 %
     - 2.1 %
     - ff_hot, extracted
   * - current gain error
     - 30 %
     - 1.8 %
     - 2.3 %
     - ss_cold, schematic
   * - follower bandwidth
     - 25 %
     - 3.6 %
     - 8.2 %
     - ff_hot, extracted
   * - follower peaking
     - 0.5 dB
     - 0 dB
     - 0 dB
     - every point 0 dB
   * - PSRR at 100 Hz
     - 6 dB
     - 5.6 dB
     - 6.05 dB
     - ff_hot, extracted (miss)
   * - offset, mean - 3 sigma
     - 35 %
     - 13 %
     - 21 %
     - ss_cold, schematic
   * - offset, mean + 3 sigma
     - 35 %
     - 32 %
     - 51 %
     - ff_hot, schematic (miss)
   * - smallest saturation margin
     - 10 mV
     - 0.18 mV
     - 1.5 mV
     - ff_hot, extracted
   * - bulk shift BA
     - 50 % or 5 uV
     - 1.6 %
     - 50.2 % (8.4 uV)
     - ss_cold, extracted (miss)
   * - bulk shift BB
     - 50 % or 5 uV
     - 2.3 %
     - 50.2 % (8.5 uV)
     - ss_cold, extracted (miss)

The tolerances are set by what each model leaves out: the supply current and the operating point come from the same tables as the benches' devices, so 5 %; the gain errors and the bandwidth rest on a small-signal model without the layout's wiring capacitance, so 25 to 30 %; the peaking is a difference of two large numbers and the PSRR a residual of two loops, so they are held in dB.

Four figures miss, and each stands in signoff/pending as prediction:NAME with its numbers. The PSRR prediction lies 5.3 to 6.1 dB above the benches at every corner, past its tolerance at ff_hot after extraction; the model's ripple paths through the pair and the copies were written for an earlier landed core and were not traced again on this one. The upper offset bound misses on the schematic: the prediction sums the kit's Pelgrom coefficients to 3.78 mV sigma, and 300 samples of the schematic give 3.63 to 3.70 mV and bounds of 10.77, 11.09 and 10.18 mV against the predicted 10.76, 11.10 and 10.16 mV, while the 40 fixed-seed samples of the row give 7.2 mV on the schematic and 12.8 mV after extraction. The comparison stays against the row's own 40 samples. The bulk shift after extraction at ss_cold is 17 uV against 8.4 uV predicted and 8.5 uV on the schematic. The extracted netlist holds junctions and well devices that the schematic and the tables do not, and which of them carries the extra current was not traced. At 75 C, where the shift is largest, the prediction is within 3.3 % of both netlists.

What is not compared: the noise figure (91, 86 and 101 uVrms from 1 Hz to 1 kHz, thermal noise only, no flicker noise) has no bench yet; the thd, input range, DAC, tracking and own rows have no prediction; the poles and loop gains that predict prints besides the binding figures are not compared one by one, only through the bandwidth, peaking and gain errors that they set.

8 Bias over the codes
=====================

8.1 Mapping and tracking
------------------------

The DAC of the next block gives IB = (16 + code) x IREF / 32, 4.25 nA at code 1, 8 nA at code 16 and 11.75 nA at code 31. The mapping keeps the pair's current density within 2.76:1 over the codes, which the VG window of section 4.1 allows at every corner, at the cost of a tuning range of 2.76:1 instead of 31:1. The DAC steers its unused units of IREF / 32 to VDD, 3.75 nA at code 16.

The bias bench sweeps IB over codes 1 to 31 and takes each code step's rise of the supply current over the rise it would have with an ideal VG loop, which is the step of IB times the current share of the six halves and the replica that the sizing predicts and ``mikbody emit`` writes into the deck (``bias_share`` at tt in ``design/ddcc.sizes.toml``, 4.136 on the landed core). The least rise is the bias_tracking row, at least 90 %, which a VG loop gain below 9 fails. After extraction the landed core tracks at every code from 1 to 31 at every corner: 100.3 % (tt), 101.6 % (ss_cold) and 97.5 % (ff_hot), from ``signoff run signoff/ddcc.toml`` at commit d8d6484. The core of commit eb6df91 under this mapping gives 33.6 % at ff_hot (section 8.4).

8.2 Figures against the code
----------------------------

The table below gives the landed core's extracted figures at six codes, from ``signoff sim signoff/ddcc.toml ac follower op --at code=1,2,4,8,16,31 --out build/sim_codes`` at commit d8d6484. The binding rows hold at code 16, and follower_peaking_codes and saturation_margin hold at the codes the rows name. The bandwidth falls with the code, which is the tuning, and it falls below 1000 Hz at the low codes: it fails 1 kHz at codes 1, 2 and 4 at all three corners (695 Hz at ss_cold and code 1), and the 1 kHz row is held at code 16. The supply at code 31 is the stretch row supply_current_top, missed at tt and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 10 6 14 12 14 14 14 14

   * - corner
     - code
     - bandwidth (Hz)
     - peaking (dB)
     - gain error (%)
     - supply (nA)
     - with IREF (nA)
     - saturation margin (mV)
   * - tt
     - 1
     - 730
     - 0.00
     - 1.07
     - 70.1
     - 78.1
     - 111.6
   * - tt
     - 2
     - 775
     - 0.00
     - 1.07
     - 71.2
     - 79.2
     - 111.6
   * - tt
     - 4
     - 868
     - 0.00
     - 1.07
     - 73.2
     - 81.2
     - 111.6
   * - tt
     - 8
     - 1064
     - 0.00
     - 1.08
     - 77.4
     - 85.4
     - 111.6
   * - tt
     - 16
     - 1474
     - 0.00
     - 1.09
     - 85.7
     - 93.7
     - 111.7
   * - tt
     - 31
     - 2171
     - 0.28
     - 1.11
     - 101.4
     - 109.4
     - 111.6
   * - ss_cold
     - 1
     - 695
     - 0.00
     - 0.97
     - 70.5
     - 78.5
     - 68.8
   * - ss_cold
     - 2
     - 738
     - 0.00
     - 0.97
     - 71.5
     - 79.5
     - 68.8
   * - ss_cold
     - 4
     - 827
     - 0.00
     - 0.98
     - 73.6
     - 81.6
     - 68.8
   * - ss_cold
     - 8
     - 1016
     - 0.00
     - 0.99
     - 77.9
     - 85.9
     - 68.8
   * - ss_cold
     - 16
     - 1423
     - 0.00
     - 1.00
     - 86.3
     - 94.3
     - 68.8
   * - ss_cold
     - 31
     - 2145
     - 0.15
     - 1.01
     - 102.1
     - 110.1
     - 68.8
   * - ff_hot
     - 1
     - 711
     - 0.00
     - 1.49
     - 68.0
     - 76.0
     - 57.3
   * - ff_hot
     - 2
     - 754
     - 0.00
     - 1.49
     - 69.0
     - 77.0
     - 59.0
   * - ff_hot
     - 4
     - 843
     - 0.00
     - 1.49
     - 71.0
     - 79.0
     - 62.4
   * - ff_hot
     - 8
     - 1029
     - 0.00
     - 1.50
     - 75.1
     - 83.1
     - 68.3
   * - ff_hot
     - 16
     - 1411
     - 0.00
     - 1.51
     - 83.3
     - 91.3
     - 78.1
   * - ff_hot
     - 31
     - 2043
     - 0.39
     - 1.53
     - 98.9
     - 106.9
     - 78.4

8.3 Loops
---------

``python3 benches/loops.py --codes 0,1,16,31`` breaks one loop at a time in the schematic netlist, with the other two closed, and gives its gain by double injection: X at the feedback terminals of R4 and C4, VG at the gates of the six halves, VGP at the gates of M17, M18 and MBP and at their wells where these sit on VGP. The load side is picked by the terminals on the net, so the same rules break the extracted netlist (``--netlist build/signoff/ddcc/netlists/ddcc.spice``), whose wiring capacitance stays on the driver side. Each corner runs at its own supply, and ``--crossings`` adds the crossings of ``design/ddcc.toml``. The table gives DC gain, unity-gain frequency and phase margin of an earlier core; section 11.4 gives the landed core's at every corner and crossing. CI runs the schematic and the extracted netlist with limits of 20 dB and 45 degrees and fails below them. The X loop's DC gain of 160.5 at tt and code 16 gives a Y1 gain error of 1/(1 + 160.5) = 0.62 %, against 0.64 % from the follower's DC sweep (tests/test_loops.py).

.. list-table::
   :header-rows: 1
   :widths: 8 8 28 28 28

   * - loop
     - code
     - tt
     - ss_cold
     - ff_hot
   * - X
     - 0
     - 44.4 dB, 779 Hz, 72 deg
     - 44.7 dB, 742 Hz, 73 deg
     - 42.0 dB, 788 Hz, 70 deg
   * - X
     - 1
     - 44.3 dB, 812 Hz, 71 deg
     - 44.7 dB, 774 Hz, 72 deg
     - 41.9 dB, 819 Hz, 70 deg
   * - X
     - 16
     - 44.1 dB, 1.28 kHz, 63 deg
     - 44.4 dB, 1.22 kHz, 64 deg
     - 41.8 dB, 1.28 kHz, 62 deg
   * - X
     - 31
     - 44.0 dB, 1.70 kHz, 57 deg
     - 44.2 dB, 1.60 kHz, 58 deg
     - 41.7 dB, 1.70 kHz, 55 deg
   * - VG
     - 0
     - 50.7 dB, 5.40 kHz, 79 deg
     - 49.0 dB, 5.69 kHz, 77 deg
     - 21.9 dB, 3.70 kHz, 83 deg
   * - VG
     - 1
     - 51.2 dB, 5.69 kHz, 78 deg
     - 49.2 dB, 5.98 kHz, 76 deg
     - 23.2 dB, 3.92 kHz, 82 deg
   * - VG
     - 16
     - 55.8 dB, 9.43 kHz, 61 deg
     - 50.9 dB, 9.49 kHz, 59 deg
     - 37.1 dB, 7.15 kHz, 68 deg
   * - VG
     - 31
     - 58.7 dB, 12.2 kHz, 48 deg
     - 50.6 dB, 12.0 kHz, 47 deg
     - 44.9 dB, 9.85 kHz, 55 deg
   * - VGP
     - any
     - 52.1 dB, 5.06 kHz, 64 deg
     - 48.6 dB, 4.78 kHz, 65 deg
     - 25.4 dB, 3.33 kHz, 76 deg

The peaking of the closed follower at code 31 (0.10 to 0.13 dB) is lower than a two-pole loop with 55 to 58 degrees would give, because Vx/Vy1 also holds the input network's weight transition, which the X loop does not.

8.4 Attempts
------------

Three designs were simulated on the schematic after the core of commit eb6df91, each judged by the benches and the loop script as they are now. ``PYTHONPATH=. python3 benches/study/attempts.py`` rebuilds each from the committed device list, netlists it through xschem and prints the loop, margin, tracking and supply figures below. The figures below were printed at commit be9b1b6. The attempts take the x stage from the committed sizes, so a run at a later commit gives slightly different X-loop figures. The offsets come from 300 samples of the offset bench on each attempt's schematic (``signoff sim CONFIG offset --schematic --samples 300``).

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - attempt
     - design
     - result
   * - eb6df91
     - halves 50/20, clamps MA4 and MB4, MA3 from IREF, under the new mapping
     - VG loop -2.8 dB at code 1 (ff_hot), tracking 33.6 % at ff_hot, VGP loop 7.0 dB at ff_hot
   * - 1
     - all halves 24/20, clamps removed, MA3 of 4/20 x 2 from IREF, excess mirror 8/6 and 32/6
     - VG loop 7.7 dB at code 1 (ff_hot) and 28 degrees at code 31 (ss_cold), tracking 67.8 %
   * - 2
     - all halves 16/20, MA3 of 2/20 from IREF, excess mirror 1/6 and 2/6
     - every loop 20.9 dB and 55 degrees or more, tracking 91.1 %, but MA3 at -7.6 mV of saturation margin at ss_cold and code 31, and 14.1 to 14.5 mV of offset at 3 sigma over 300 samples
   * - 3 (kept)
     - inputs 24/20 and replica 16/20, MA3 driven from NA, excess mirror 2/6 and 4/6
     - every loop 23.2 dB and 47 degrees or more, tracking 94.3 %, saturation margin 13.0 mV, offset 3.67 mV sigma

A corner spread of 0.32 V in a window of 0.29 V leaves every single-ended VG driver with one fixed copy at a rail, MA3 at ss_cold in attempt 2. Driving MA3 from the loop removes that copy, and splitting the replica from the inputs lets the input halves grow for offset at the replica's density.

8.5 Start-up
------------

With the clamps MA4 and MB4 removed, each loop starts from its fixed pull-down: MB3 pulls VGP down from IREF, which turns on MBP and MFP, and MFP's current through MNA turns on MA3, which pulls VG down until the replica carries IB. A transient run of the schematic with VDD ramped from 0 to 0.5 V in 10 us and in 10 ms, and with VG and VGP held at VDD at the start, settles at codes 0, 1 and 31 at every corner to the operating point's supply current (``PYTHONPATH=. python3 benches/study/startup.py``).

8.6 Supply budget
-----------------

The supply_current row's definition counts the DAC's own current, and the supply_with_reference row also IREF. The benches draw IB from a bench source, so the rows are judged on the core's supply alone, and the DAC's current is added here by hand. At code 16 after extraction the landed core draws 85.7, 86.3 and 83.3 nA (tt, ss_cold, ff_hot; section 8.2). With the DAC's 3.75 nA it is 90.0 nA at most against 100 nA, and with IREF drawn from VDD 98.0 nA at most. The core rises by about 1.05 nA a code at ss_cold and the DAC falls by 0.25 nA, so with IREF the total passes 100 nA from about code 19 up at ss_cold, a linear reading between codes 16 and 31. The rows hold code 16, and the top code stays a stretch row (102.1 nA at ss_cold, IREF excluded, with no DAC current at code 31).

9 Ports under swing
===================

In a filter Z drives a capacitor node that swings with the signal, X drives a resistor, and each y input hangs on a high-impedance node. The ports bench holds Z at 0.15 V and at 0.35 V while Ix steps from -5 nA to +5 nA, drives Ix from -10 nA to +10 nA in steps of 2.5 nA with Z at 0.25 V, sweeps Ix from -40 nA to +80 nA in steps of 1 nA for the range of the x stage, and prints Rx and the resistance into Y1. The follower bench prints the Iz and the y input current of the y sweeps.

9.1 Port figures
----------------

The table gives the port figures after extraction, from ``signoff run signoff/ddcc.toml`` at commit 465ac6e.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - current gain error, Z at 0.15 V (%)
     - own, 3
     - 2.06
     - 2.18
     - 2.07
   * - current gain error, Z at 0.35 V (%)
     - own, 3
     - 1.96
     - 2.14
     - 1.56
   * - worst current gain error over 2.5 nA steps, Ix from -10 nA to +10 nA (%)
     - own, 3
     - 0.26
     - 0.24
     - 0.64
   * - Ix range with every 1 nA step within 3 % (nA)
     - none
     - -18 to 80
     - -18 to 80
     - -15 to 80
   * - Rx (kOhm)
     - none
     - 150.6
     - 163.4
     - 169.8
   * - resistance into Y1 (MOhm)
     - none
     - 29.5
     - 33.9
     - 25.0
   * - Iz at Ix = 0 over the y sweeps (nA)
     - own stretch, 0.3
     - 3.81
     - 3.39
     - 4.38
   * - y input current over the y sweeps (nA)
     - own stretch, 0.3
     - 3.38
     - 2.95
     - 3.97

The Z compliance range is therefore 0.15 V to 0.35 V with the current gain error within 3 %, and 2.18 % at worst. On the schematic (``signoff sim signoff/ddcc.toml ports --schematic`` on the benches of the commit that carries this section and the core of commit 465ac6e) the error is 2.66 to 2.79 % with Z at 0.13 V and 1.89 to 2.52 % at 0.37 V, so the range holds over a filter's swing of 0.13 V to 0.37 V while X stays at 0.25 V. The error is set by Vz - Vx, not by Vz alone. With X at 0.13 V and Z at 0.37 V, or the reverse, it is 4.7 to 5.6 %, so the copy keeps 3 % only while Z stays within about 0.12 V of X. The output resistance of Z at Ix = 0 is 115, 108 and 128 MOhm (tt, ss_cold, ff_hot, schematic). The x stage is class A. It sinks to beyond +80 nA, the end of the sweep, and sources up to 15 nA at ff_hot and 18 nA at tt and ss_cold, where M15 runs out of the 20 nA of M17. A filter must draw no more than 15 nA out of X. Rx is within 1.6 % of the 152, 166 and 170 kOhm of ``mikbody predict``. The resistance into Y1 is about 2 R_L, the path through R1 and R3 to Y3, which the bench holds.

The z_compliance and x_drive rows are met and binding. The two stretch rows are not met and stand in ``signoff/pending`` (section 9.4).

The rows are defined at nominal. Under mismatch the spread of the copy is far larger than its systematic error. Forty fixed-seed samples of the mirror bench on the schematic give a current gain sigma of 1.73, 1.85 and 1.55 % (tt, ss_cold, ff_hot), a gain error of up to 4.6 % and Iz at Ix = 0 of sigma 0.52, 0.56 and 0.46 nA. The same samples of the ports bench give z_compliance up to 6.4, 6.8 and 5.9 % (``signoff sim signoff/ddcc.toml ports mirror --schematic --samples 40`` on the core of commit 465ac6e). The ratio of M16 to M15 carries the threshold mismatch of two 24/8 NMOS devices, 0.56 mV sigma, about 1.7 % of current. Holding the mean plus 3 sigma within 3 % beside the 2.2 % of drain dependence would need a sigma of about 0.27 %, about 40 times the gate area of M15 and M16. That was not tried, because the gate capacitance on GN grows with it. No row covers it, and it is open in doc/design_review.rst (finding C4).

9.2 Z copy
----------

Iz follows Ix through the ratio of M16 to M15, and this ratio moves with the drain voltage of M16. The lvt NMOS in weak inversion carries 2.2 % to 2.3 % less current at a VDS of 0.15 V than at 0.25 V, and almost the same for every length from 4 um to 20 um (one finger, VGS of 0.2 V, tt, a separate ngspice run), so longer devices alone leave a floor near 2.8 %. Narrow fingers add to it. A cascode does not fit, because two devices need 8 UT, 188 mV at 0 C, and Z must reach 0.15 V.

The kept copy therefore centres the error over the Z range. M16 and M18 are drawn 0.75 % wider than M15 and M17 (fingers of 8.06 um against 8 um), and the gain is within 0.14 % of 1 with Z at 0.25 V (mirror bench) and about 0.979 at 0.15 V and 1.020 at 0.35 V (tt). Without the trim the copy's gain with Z at 0.25 V was about 0.994 (0.52 to 0.79 % of error in the mirror bench of attempt 1), and the wider copy moves it by the 0.75 % to about 1.001. The source of that 0.6 % at equal drains was not traced. It adds to the 2.2 % of drain dependence, which is why attempts 1 and 2 stop near 2.8 %. M18 is trimmed with M16 so that Iz at Ix = 0 does not move. The x stage is 24/8 in three fingers, at the density that puts the gain node within 5 mV of the mirror diode DB at code 16 (op bench, mirror_balance_mv of 3.6, 4.4 and 1.7 mV on the schematic). This balance matters for PSRR. Attempt 4 below, with M15 at 48/8, left GN 17 to 25 mV below DB and gave only 40.7 dB at ss_cold.

The attempts below were run on the schematic by ``PYTHONPATH=. python3 benches/study/ports_attempts.py`` on the benches of the commit that carries this section, with the cores named in the table. PSRR was run at ss_cold only. Attempts 1 to 3 show the floor of the drain dependence, attempt 4 the trim, and attempt 5 that fingers of 4 um widen the spread again.

The table gives each attempt's worst corner.

.. list-table::
   :header-rows: 1
   :widths: 8 36 10 10 10 10 8 8

   * - attempt
     - x stage and source
     - error, Z at 0.15 V (%)
     - error, Z at 0.35 V (%)
     - GN - DB (mV)
     - peaking at code 31 (dB)
     - PSRR, ss_cold (dB)
     - Ix range from (nA)
   * - be9b1b6
     - M15 and M16 24/4 in 6 fingers, no trim, commit be9b1b6
     - 3.63
     - 2.12
     - -12.2
     - 0.11
     - 51.3
     - -14
   * - 1
     - M15 and M16 48/8 in 6 fingers
     - 2.85
     - 1.51
     - -24.8
     - 0.61
     - 40.7
     - -14
   * - 2
     - M15 and M16 72/12 in 6 fingers
     - 2.82
     - 1.51
     - -26.8
     - 1.41
     - 39.9
     - -14
   * - 3
     - M15 and M16 48/8, M17 and M18 144/8 in 9 fingers
     - 2.83
     - 1.54
     - -25.9
     - 0.74
     - 40.1
     - -14
   * - 4
     - M15 48/8 in 6 fingers, M16 and M18 0.75 % wider
     - 2.10
     - 2.30
     - -24.8
     - 0.62
     - 40.7
     - -15
   * - 5
     - M15 32/8 in 8 fingers of 4 um, M16 and M18 0.75 % wider
     - 2.67
     - 3.02
     - 3.4
     - 0.40
     - 53.1
     - -15
   * - 6
     - M15 24/8 in 3 fingers, M16 and M18 0.75 % wider, kept
     - 2.18
     - 2.13
     - 4.4
     - 0.33
     - 51.3
     - -15

9.3 X drive
-----------

The x stage is a class A follower. M17 sources a fixed 20 nA into X, and M15 takes that current plus Ix. Sinking is limited only by the gain node, past +80 nA. Sourcing ends when M15 runs out of current, so the range of section 9.1 stops at -15 nA (ff_hot), where the 1 nA step loses more than 3 % of its gain. A class AB stage was not drawn. The x_drive row covers -10 nA to +10 nA.

9.4 DC path of the MIBD network
-------------------------------

R2 and R4 in series join X to Y2, and R1 and R3 join Y1 to Y3, so a current of (X - Y2)/(2 R_L) flows whenever X and Y2 differ. This current is the y input current of 3.0 to 4.0 nA, and it appears again in Iz. A current of 0.3 nA or less needs R_L of about 14 times the present 2000 um. Three DC paths were tried on the schematic of commit 465ac6e by ``PYTHONPATH=. python3 benches/study/dc_path.py``. The table below gives the worst corner of each figure.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - DC path
     - y input current (nA)
     - Iz at Ix = 0 (nA)
     - gain error (%)
     - bulk shift (mV)
     - bandwidth at code 16 (Hz)
     - peaking, codes 1 to 31 (dB)
   * - present: R_L 2000 um, C_B 22 um
     - 3.97
     - 4.37
     - 1.49
     - 0.17
     - 1904
     - 0.33
   * - 1: PMOS pseudo-resistors biased from IREF, C_B 22 um
     - 0.26
     - 309
     - 174
     - 3.74
     - 730
     - 1.67
   * - 1b: the same with 2/0.5 pass devices
     - 0.26
     - 0.80
     - 9.21
     - 4.02
     - 782
     - 1.57
   * - 2: R_L 28,000 um, C_B 22 um
     - 0.30
     - 0.66
     - 0.24
     - 2.22
     - 908
     - 2.26
   * - 3: R_L 28,000 um, C_B 32 um
     - 0.30
     - 0.66
     - 0.24
     - 2.22
     - 1007
     - 0.83

Each pseudo-resistor of attempt 1 is two 4/1 PMOS pass devices in series, in a well of their own on their middle node. Their gate is held one replica VSG below the middle node, and the replica carries 310 to 384 pA from the VGP line (1/6 PMOS). A bulk-driven pair and an NMOS mirror hold the replica's source on the middle node. The element alone is 293, 1133 and 196 MOhm about 0.25 V (tt, ss_cold, ff_hot), but 18 GOhm at 0.13 V at ss_cold. At ss_cold the gate would have to go below 0 V and stops at 0.03 V, the pass current then follows the middle node exponentially, and X runs to the rail. The PMOS VSG at 250 pA moves by 0.35 V to 0.40 V between ss_cold and ff_hot, which is about as far as a gate can move about a 0.25 V node on 0.5 V. The shorter pass pair of attempt 1b runs into the upper end of the gate instead, at ff_hot. Both add 32 devices, eight wells and about 6 nA of supply.

Attempt 2 meets the y input current, but the weight transition moves down and the bandwidth at code 16 falls to 908 Hz while the peaking rises to 2.26 dB. Attempt 3 repays it with C_B of 32 um (2,160 um2 more MIM) and meets every binding figure on the schematic, with 1007 Hz at ss_cold. It needs 104,000 um more poly, about 170,000 um2 at the present snake pitch of 1.66 um, and leaves the bandwidth at code 1 near 640 Hz. It was not kept.

A replica junction that removes the well current was not built. With the long poly of attempt 2 the bulk shift is only 2.2 mV at ff_hot, so the well current does not limit R_L, and the bandwidth and the area do. A replica would also need a copy of the well voltage held at picoamps.

Where the y input current is within 0.3 nA, Iz at Ix = 0 still stays at 0.54 to 0.80 nA (attempts 1b, 2 and 3, and attempt 1 apart from ss_cold). The remainder was not traced. It agrees in size with the output conductance of M15 and M17 carrying (gds15 + gds17)(Vx - Vz) while the y sweeps move X, but no run separated it. The z_current_at_zero_x and y_input_current rows therefore stay pending with the figures of section 9.1.

10 Sizing
=========

``python3 -m mikbody size`` chooses the sizes of the conveyor from the limits, the own rows of ``signoff/ddcc.toml``, the gm/ID tables and ``design/ddcc.toml``, which holds the bench conditions, the search settings, the ranges, the choices with their reasons and the targets, and no point of sizes. It writes ``design/ddcc.sizes.toml`` with the predicted figures at each corner and the rows that bind each size. The committed sizes file was written by it from scratch at commit 0335693, and CI sizes again with ``python3 -m mikbody size --check``, which fails unless the file comes out byte for byte. The figures of this section were printed by that run and by ``signoff run signoff/ddcc.toml`` at the same commit (SIGNOFF PASS), unless a run is named.

10.1 Method
-----------

Each size takes its values from a range in ``design/ddcc.toml``: finger widths from the tables' seven widths (1 to 25 um), lengths from the tables' ten lengths (0.35 um or 0.15 um to 20 um), finger counts, and the sides of CC and C_B from 4 to 80 um in steps of about 1.2. A bound other than the kit's is written beside its range: the input halves take an even finger count, since the array puts VDD on the inner strips, and the x stage at least three fingers of 8 um, since the layout stacks the loop devices on its tier. The replica halves take the input halves' length and fingers, because the input array draws them in one row. The Z side of the x stage and of the sources is not searched. It is drawn wider by the ratio that centres the current gain, finite loop gain included, between Z at 0.15 V and 0.35 V, from the gm of M16 at both drain voltages in the tt table. The bias-loop devices, the IREF mirror and R_L stay choices of the design file, each with its reason; the design file holds no point of sizes, and a ``[start]`` section is refused.

The conditions of the benches (load, supply of each corner, IREF, the codes and the DAC's mapping) are read from ``[conditions]`` of the design file and the corners of the limits, by the sizing and by the bench stimulus alike, so a changed load is one line.

A point is judged by the batch model of the conveyor (``mikbody/ddcc_model.py``), which follows the tables' model of section 7 over arrays of points, corners and codes at once, at every corner and at codes 0, 1, 16 and 31. ``tests/test_model.py`` holds it against the scalar model of ``mikbody/predict.py`` at three points and every corner, within 1 % or 0.05 dB. The tables are stacked once into memory-mapped arrays that every worker reads. Every binding and own row that the model gives holds a target inside its limit, and rules cover what no row measures directly.

The search (``mikbody/search.py``) knows no cell: it takes the ranges, the rows and a batch evaluator. It runs three stages within one count of evaluations, with a fixed seed: a scrambled Sobol sample of 1,024 points over the whole space; differential evolution (scipy's, on the indices of the ranges, 128 points a generation, 3,072 evaluations) seeded with the sample's best points; and local searches of one-step moves, from the four best points found at least four steps apart. A local search takes the best single step, and the best few improving steps together; where single steps stall it tries pairs of steps, one up and the other down or both the same way, one stalled search a round. Points are ranked with those that meet every target first, by least area, and the rest by their summed shortfall against the targets, a row without a figure counting as 100 % short. The least-area point that meets every target is written. Area here is the sum of gate, plate and resistor-body areas.

When no point meets every target, the tool writes nothing and exits with 3. It prints each row's best figure alone with "out of reach" only for a row that no point meets alone, the smallest sets of rows that no evaluated point meets together (every set of up to three rows is tried, and else one set is built from the whole by dropping rows while no point meets the rest), and the point nearest to meeting all.

The targets and rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - row or rule
     - limit
     - target
     - note
   * - supply_current, supply_with_reference (nA)
     - 100, 100
     - 95, 96
     - predicted within 0.4 % of the extracted figure
   * - voltage_gain_error, current_gain_error (%)
     - 2, 3
     - 1.6, 2.1
     - tolerance 30 %
   * - follower_bandwidth (Hz)
     - 1000
     - 1300
     - tolerance 25 %
   * - follower_peaking, at codes 0, 1, 16 and 31 (dB)
     - 1.5
     - 1.0
     - codes 2, 4 and 8 of the own row are not in the model
   * - psrr (dB)
     - 40
     - 46
     - the ripple model misses the gain-node balance
   * - offset, mean and 3 sigma (mV)
     - 15
     - 13
     - Pelgrom from the kit's mismatch coefficients
   * - saturation_margin (mV)
     - 0
     - 8
     - worst of the codes
   * - z_compliance (%)
     - 3
     - 2.5
     - current gain at Z of 0.15 V and 0.35 V
   * - gain node against DB (mV)
     - rule
     - 10
     - a larger offset cost 10 dB of PSRR in ngspice (section 9.2)
   * - M17 current (nA)
     - rule
     - 15
     - the class A x stage sources up to the M17 current, and x_drive asks for 10 nA
   * - bulk shift (mV)
     - rule
     - 5
     - the MIBD network's budget
   * - VG loop, VGP loop (dB)
     - rule
     - 22, 27
     - the model read up to 1.4 dB and 6.5 dB high at ff_hot against the loop script
   * - phase margin of both loops (deg)
     - rule
     - 45
     - the model lay within 8 degrees of the loop script either way at tt and ss_cold, and up to 29 degrees low at ff_hot

The loop model breaks each loop at the gates it drives and puts one pole at every node on the way (``predict.bias_loops``). ``tests/test_loops.py`` holds it against double injection on the committed schematic at tt and code 31. On the hand-chosen sizes it gave 56.4 dB, 6.5 kHz and 61 degrees for the VG loop at tt and code 16, where double injection gave 55.8 dB, 9.4 kHz and 61 degrees.

10.2 Sizes
----------

This section and the two after it hold the core of commit 0335693, sized before the tool judged the crossings. Section 11 gives the core that replaced it.

The sizes of the tool and of the hand-chosen core of the earlier issues are listed below, with the rows that fail at the next value of less area, as ``python3 -m mikbody size`` printed them at their worst corner (commit of this section's sizes file, seed 20261225). No hand-chosen size entered the search; the table only sets them side by side.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 50

   * - size
     - hand
     - tool
     - binding at the next value of less area
   * - input halves
     - 24/20, 2
     - 24/20, 2
     - length: VG loop 18.4 dB and 41 degrees; finger width: voltage gain error 1.60 %, bandwidth 849 Hz, offset 14.8 mV; fingers at the least value of the range
   * - replica halves
     - 16/20, 2
     - 16/20, 2
     - a narrower replica raises the pair current: supply with IREF 108.7 nA, peaking 1.54 dB
   * - mirror load
     - 40/20, 2
     - 72/12, 6
     - length: voltage gain error 1.62 %, offset 14.2 mV; width and fingers: offset 13.2 mV and the gain node 11 mV off DB
   * - x stage
     - 24/8, 3
     - 64/8, 8
     - width: PSRR 36.1 dB, offset 15.1 mV and z_compliance 2.89 %; fingers: PSRR 45.1 dB; length at the least value of the range
   * - current sources
     - 72/4, 9
     - 72/4, 9
     - length: VGP loop 19.8 dB and 27 degrees; width: saturation margin -4.2 mV; fingers: voltage gain error 1.81 %
   * - CC
     - 50 x 50
     - 57 x 57
     - peaking 1.22 dB over the codes
   * - C_B
     - 22 x 22
     - 4 x 4
     - the least value of the range
   * - Z side
     - 8.06 um fingers
     - 8.06 um fingers
     - trimmed, not searched

The search found the input halves, replica, sources and compensation of the hand-chosen core again, from a sample and an evolution that knew nothing of it, and chose a wider mirror load at a shorter length and an x stage of eight fingers instead of three, whose PSRR and gain-node balance bind the x stage's fingers. The search's settings (population, evolution, starts) were chosen from runs on this specification with seeds 1 to 7 (section 10.7), so this is not a test of them on a specification they had not seen; section 10.8 is.

10.3 Frontiers
--------------

The tool prints two frontiers, each figure at its worst corner, over the points that meet every target (over every point when none does), thinned to twelve points. In the committed run 31 of 6,193 points met every target, all near one another: the input halves, replica and sources of all 31 are those of section 10.2. Offset against area falls from 12.02 mV at 12,351 um2 (the chosen point) through 11.2 mV at 12,927 um2 and 11.03 mV at 18,255 um2 to 10.26 mV at 20,799 um2, bought by a longer and wider mirror load and a larger C_B. Bandwidth against supply current has two points, both at 84.8 nA: 1,553 Hz with the chosen x stage and 1,408 Hz with an x stage of 12 um length; the supply is set by the replica ratio and the sources, which every point shares, and the bandwidth by CC and the peaking.

10.4 Tool-sized core after extraction
-------------------------------------

The table gives the worst corner of each row after extraction for the earlier tool-sized core, whose search started from the hand-chosen sizes (commit a3965c4), and for the core sized from the specification alone (``signoff run signoff/ddcc.toml`` at commit 0335693: SIGNOFF PASS, every binding and own row met, the three faults caught), with the tool's prediction at that corner.

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 14 14 18

   * - row
     - limit
     - earlier
     - this core
     - margin
     - predicted
   * - supply_current (nA)
     - 100
     - 84.6
     - 84.7
     - 15.3
     - 84.8
   * - supply_with_reference (nA)
     - 100
     - 92.6
     - 92.7
     - 7.3
     - 92.8
   * - voltage_gain_error (%)
     - 2
     - 1.50
     - 1.60
     - 0.40
     - 1.60
   * - current_gain_error (%)
     - 3
     - 0.138
     - 0.223
     - 2.78
     - 0.214
   * - follower_bandwidth (Hz)
     - 1000
     - 1917
     - 1486
     - 486
     - 1551
   * - follower_peaking_codes (dB)
     - 1.5
     - 0.36
     - 0.09
     - 1.41
     - 0.07
   * - psrr (dB)
     - 40
     - 50.8
     - 53.7
     - 13.7
     - 53.9
   * - offset, 3 sigma (mV)
     - 15
     - 10.64
     - 13.21
     - 1.79
     - 12.02
   * - saturation_margin (mV)
     - 0
     - 12.3
     - 12.3
     - 12.3
     - 12.5
   * - z_compliance (%)
     - 3
     - 2.18
     - 2.28
     - 0.72
     - 2.27
   * - x_drive (%)
     - 3
     - 0.64
     - 0.86
     - 2.14
     - no model
   * - bias_tracking (%)
     - 90
     - 94.0
     - 94.2
     - 4.2
     - no model
   * - area (um2)
     - stretch 10,000
     - 31,806
     - 40,803
     - missed
     - 12,351 drawn

The worst corner is ss_cold for every row but the voltage gain error, the peaking over the codes and x_drive (ff_hot). The offset after extraction, 13.21 mV, lies 10 % above the prediction of 12.02 mV and past the 13.05 mV target, with 1.79 mV left to the 15 mV limit; the review's finding S2 (``doc/design_review.rst``, section 7) holds that a guard of this size is within the scatter of the 40-sample statistic. The bandwidth lies 4.2 % below its prediction. The layout grew from 31,806 to 40,803 um2, by the x stage's eight fingers and the wider mirror load, while the drawn area of gates, plates and resistor bodies, which the search counts, rose only from 11,552 to 12,351 um2; the area row is a stretch row and stays missed.

10.5 First sizing
-----------------

The first sizing had no loop rules and took input halves of 24/16, sources of 36/2 in nine fingers and CC of 45 um, 10,083 um2 of drawn area. After extraction it met every binding and own row at 29,526 um2 of layout, but the loop script failed it: the VGP loop had 28 degrees at tt and 17.0 dB at ff_hot, and the VG loop 17.9 dB at ff_hot and code 0 and 37 degrees at ss_cold and code 31. The loop model and its rules were added after that run.

10.6 Fault x_stage_undersized
-----------------------------

``python3 -m mikbody cut`` lists every cut of the x stage within the tables' bins with its predicted voltage gain error at tt. On the sizes of section 10.2 (an x stage of eight 8 um fingers, 8 um long) the least cut of any kind past 2 % is 5/8 in five fingers (2.02 %), too near the limit for the tables' tolerance, and no cut of the finger width alone passes 2 %: eight fingers of 1 um give 1.67 %. The tool therefore takes the least cut past the limit by the row's guard band of 20 % (2.4 %) that keeps the stage's length and at least three fingers, below which the layout leaves the loop devices overhanging: 3/8 in three fingers, predicted at 2.75 % at tt. ``tests/faults/x_stage_undersized.patch`` plants it in the sizes file, so the schematic and the layout are both rebuilt with it, and ``signoff run`` catches it on the voltage gain error (section 10.4). The design keeps its own x stage.

10.7 Benchmark
--------------

``PYTHONPATH=. python3 benches/bench_size.py`` sizes the conveyor from scratch on the cached tables into a scratch file, with two workers on the two processors of this machine and no other job running, at commit f40a4c3. It printed:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - figure
     - this search
     - the coordinate passes (outside run, commit 59d1a61)
   * - wall time (s)
     - 54.9
     - 557
   * - CPU time, workers included (s)
     - 94.5
     - 934
   * - points evaluated
     - 6,193
     - 187
   * - peak memory (MB)
     - 477 (summed Pss)
     - 1,360 (peak resident)
   * - sizes written
     - yes, from no start
     - only from the hand-chosen start

The memory figure is the peak, over 255 samples 0.2 s apart, of the proportional set size summed over the main process and its two workers, which counts the memory-mapped tables once; the largest single process peaked at 348 MB resident. A second sampler, a shell loop over ``/proc`` every 0.5 s in another run, read 429 MB. A cold run, which sweeps the tables first (60 ngspice runs and three passive sweeps, about 80 s on two processors), was not timed. One point costs about 15 ms of CPU at three corners and four codes, against about 5 s for the scalar model. A second run, ``PYTHONPATH=. python3 benches/bench_size.py --seeds 1,3,4`` at commit 10293eb, gave 60.1 s wall, 102.7 s CPU and 517 MB of summed Pss for the same sizing, so the memory sits at the 500 MB aim rather than clearly under it. The search's settings were chosen from single-round runs on this specification with seeds 1 to 7, made with scratch scripts that are not committed: the committed seed and seeds 2, 5 and 6 found points meeting every target in one round, seeds 1, 3 and 4 did not, which is why a round without one is followed by another with the next seed. With the rounds, the second run sized with seeds 1, 3 and 4 in its ``--seeds`` part: each met every target, at least areas of 10,573, 11,711 and 11,711 um2 against the committed seed's 12,351 um2, in 82, 145 and 91 s. The written point thus depends on the seed by up to 17 % of area. A case that needs all three rounds takes about three times as long (section 10.8).

10.8 Altered specifications
---------------------------

``design/variants`` holds eight altered specifications, written before the search was tuned on them: the load at 20 pF and at 5 pF, the supply limit at 80 nA, the bandwidth limit at 2 kHz, the offset limit at 10 mV, PSRR and offset eased together to 34 dB and 20 mV, the voltage gain error at 1.5 %, and IREF at 6 nA. ``benches/study/altered.py`` sizes each with the committed design file, its ranges and settings, emits the schematic and the benches with the case's conditions, runs the schematic benches at the three corners with ``signoff sim``, and judges every row. A case that the tool fails stays in the table with its reason.

.. include:: altered_table.rst

Two of the eight cases were sized and met every row on the schematic at the three corners: the 20 pF load (in the second round) and the 5 pF load. The other six are misses of the tool. For each, ``mikbody size`` ran three rounds of 6,144 evaluations and wrote nothing; its verdict, from ``build/study/altered/CASE/size.log`` of the same run, was:

- bandwidth_2khz: no evaluated point met follower_bandwidth, offset, peaking over the codes and the VG loop rule together; the nearest point fell short only of the bandwidth target, at 2,282 Hz against 2,600 Hz (limit 2,000 Hz).
- gain_error_1p5pct: no point met the voltage gain error, PSRR, supply with IREF and the VG loop together; the nearest was short at 1.215 % against 1.2 %, 102.5 nA and 17.6 dB.
- iref_6na: no point met PSRR, offset, supply with IREF, z_compliance, the VG loop and phase and the gain-node balance together; the nearest was short only of the VG loop rule, at 21.8 dB against 22 dB.
- loose_psrr_offset: no point met the peaking over the codes, supply with IREF, saturation margin and the VG loop rules together; the nearest was short at 96.12 nA against 96 nA and 19.4 dB against 22 dB. This case only eases two rows, and the sizes of section 10.2 meet it in the model, so the miss is the search's: its nearest point has an input-to-replica width ratio of 2 (4 um to 2 um fingers in six) instead of the 1.5 of section 10.2 (12 um to 8 um in two), and no single or paired step leads from one to the other. The end points of the three rounds were not inspected one by one.
- offset_10mv: no point met the offset with the supply, the peaking over the codes or the VG loop; the nearest was short only of the offset, at 10.24 mV against 8.7 mV.
- supply_80na: no point met the supply, offset and VG loop together; the nearest drew 89 nA against 76 nA.

The width ratio of the input and replica halves sets the core's current against IB, and on the tables' seven finger widths only a few pairs give a ratio near 1.5, so the feasible points form a narrow set that the search finds from some seeds and not from others. The study was run at commit 0335693 by ``PYTHONPATH=. python3 benches/study/altered.py --jobs 2``.


11 Bias across the crossings
============================

11.1 Wells on the gate nodes
----------------------------

The crossings of ``design/ddcc.toml`` add sf and fs at 0 C and 75 C, ss_cold and ff_hot at 0.475 V and 0.525 V, and ss_cold and ff_hot with the passives swapped. In this kit sf moves the lvt PMOS threshold by -0.149 V and fs by +0.155 V, against -0.09 V at ss and +0.09 V at ff, so sf is the slow PMOS and fs the fast one. A node that sits one PMOS VSG below VDD at a fixed current therefore spans about 0.45 V from sf_cold to fs_hot. On the core of commit 59d1a61 VGP, EA and EB fell to 52, 58 and 83 mV at sf_cold, below the 94 mV that MB3, MA1C and MB1C need, and at fs_hot VGP and VG rose to within a few mV of VDD, where MBF and MAF have no room to regulate.

Every PMOS outside the input array now sits in a well tied to its gate net: M17, M18, MBP and MFP on VGP, MAE and MAF on EA, MBE and MBF on EB. The source-well junction is then forward biased by VSG, which lowers the threshold as VSG grows, so the VSG for a given current spreads less over process and temperature, by about 1/(1 + gmb/gm). With the sizes of commit dfb5c71 and only the wells changed, a scratch run of ``signoff sim ... op --schematic`` lifted VGP at sf_cold from 52 to 163 mV, EA from 58 to 167 mV and EB from 83 to 185 mV, and the least saturation margin over every corner and crossing from -42.0 mV to +28.4 mV (ss_cold_low_vdd).

A forward-biased source strip at the edge of a well leaks into the well. At sf_hot, where VSG is largest at 75 C, the edge sources of M17 and M18 put about 0.44 nA into VGP: of the 0.53 nA that MB3 sank, MBF supplied only 0.08 nA, and the VGP loop fell to 10.7 dB (double injection on the schematic of a scratch sizing with edge sources). M17, M18, MBP and MFP therefore draw VDD on their inner strips, as the input halves do, which needs an even finger count (MFP has two fingers). On the same sizes the VGP loop at sf_hot came back to 27.5 dB. The extracted source areas and perimeters of the four devices equal the schematic's.

The layout draws the eight devices in four stacks ({MAE, MAF} on EA, {MBE, MBF} on EB, {MBP, MFP} and {M17, M18} on VGP), each well with its own tap ring on its gate net and 1.4 um from the wells of other nets.

11.2 Sizing at the crossings
----------------------------

``mikbody tables`` sweeps the transistors at every process and temperature of the corners and crossings (tt at 27 C, ss and sf at 0 C, ff and sf at 75 C, fs at both), and a third table kind holds the PMOS whose well is on its gate, swept with the well tied to the gate (its gm is the transconductance of the gate net, gm + gmbs). A crossing shares the transistor tables of its process and temperature, and the passives are measured at each. ``mikbody size`` judges the rows named by ``crossing_rows`` in ``[search]`` at every crossing as well (the supply with and without IREF, the saturation margin, and the VG and VGP loop rules), and a crossing may leave a row unjudged with a written reason. A point is judged at the crossings only once it meets every target at the corners of the limits, which took 18,432 points from 284 s to 123 s on five workers. The sizing report gives each row's figure at every corner and crossing, the crossing where the next smaller value of each size fails, and how many points met the corners but missed at a crossing, with where.

The sizes that ``python3 -m mikbody size`` wrote for this core are listed below with the row, and the corner or crossing, that fails at the next value of less area of each, from the ``[binding]`` record of ``design/ddcc.sizes.toml``. The search evaluated 37,108 points in three rounds, of which 37 met every target, in 460 s on six workers; 255 points met every target at the three corners and were judged at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - devices
     - finger W/L (um), nf
     - binding at the next value of less area
   * - input halves M1 to M4
     - 8/20, 2
     - w: follower_bandwidth 780.8 at ss_cold, psrr 38.44 at ss_cold, offset 18.61 at ss_cold, mirror_balance_mv 16.79 at ff_hot; l: offset 13.74 at ss_cold; nf: the least value of its range
   * - replica halves M5, M6
     - 4/20, 2
     - w: supply_current 107.4 at ss_cold, psrr 40.41 at ss_cold, offset 14.35 at ff_hot, follower_peaking_codes 2.426 at ff_hot, supply_with_reference 115.4 at ss_cold, mirror_balance_mv 19.86 at ff_hot
   * - mirror load M9, M10
     - 8/20, 8
     - w: voltage_gain_error 1.778 at ff_hot, psrr 35.63 at ss_cold, offset 17.16 at ff_hot, mirror_balance_mv 34.69 at ff_hot; l: offset 13.74 at ss_cold; nf: offset 13.75 at ff_hot, mirror_balance_mv 11.07 at ff_hot
   * - x stage M15, M16
     - 12/16, 6
     - w: psrr 42.49 at ss_cold, offset 14.07 at ss_cold, mirror_balance_mv 15.72 at ff_hot, current_gain_3sigma_pct 2.762 at ss_cold; l: offset 13.37 at ff_hot, mirror_balance_mv 10.17 at ff_hot, current_gain_3sigma_pct 2.778 at ss_cold; nf: offset 13.28 at ss_cold, current_gain_3sigma_pct 2.544 at ss_cold
   * - sources M17, M18 (MBP two fingers)
     - 12/8, 8
     - w: supply_with_reference 96.8 at fs_cold; l: vgp_loop_db 25.86 at ff_hot_high_vdd; nf: voltage_gain_error 2.011 at ff_hot, offset 13.46 at ff_hot, mirror_balance_mv 11.06 at ff_hot, x_source_na 14.49 at ff_hot
   * - MAE, MAF (MAF of nf fingers)
     - 1/4, 1
     - w: the least value of its range; l: saturation_margin no solution at fs_hot; nf: the least value of its range
   * - MBE, MBF
     - 1/4
     - w: the least value of its range; l: voltage_gain_error 1.651 at ff_hot, loop_phase_deg 39.18 at ff_hot_low_vdd
   * - MB3
     - 2/20
     - w: voltage_gain_error 1.766 at ff_hot, loop_phase_deg 23.77 at ff_hot_low_vdd
   * - MFP (two fingers)
     - 1/8
     - w: the least value of its range; l: supply_with_reference 96.86 at fs_cold
   * - MNA, MA3
     - 2/20, 1
     - held as a choice (design/ddcc.toml)
   * - CC side (um)
     - 57
     - follower_peaking_codes 1.751 at ff_hot
   * - C_B side (um)
     - 4
     - the least value of its range

11.3 Rows at the crossings
--------------------------

``PYTHONPATH=. python3 benches/study/crossings.py --jobs 3`` runs the op, follower, mirror, ac, bias and ports benches on the extracted netlist at every crossing, with a scratch sign-off configuration that adds the crossings as corners, and psrr at the two crossings that a psrr run of the schematic at every crossing finds of least margin. The offset row needs mismatch samples and is run at the three corners only.

.. include:: crossings_table.rst

Every binding and own row holds at every crossing but bias_tracking at fs_hot, 70.4 % against 90 % (44.3 % on the core of commit 59d1a61), where the VG loop has no gain at the low codes (section 11.5). The least margins of the rows that hold are PSRR 43.8 dB at sf_cold, the saturation margin 43.9 mV at ss_cold_low_vdd, the supply with IREF 94.9 nA at fs_cold (92.2 nA at fs_hot, which leaves 7.8 nA for the DAC) and bias_tracking 90.8 % at sf_cold. On the core of commit 59d1a61 the saturation margin was -42.1 mV at sf_cold and -13.0 mV at ss_cold_low_vdd, and the supply with IREF 106.6 nA at fs_hot. The stretch row of the supply at code 31 misses at four crossings (up to 102.3 nA at fs_cold), as at ss_cold.

11.4 Loops at the crossings
---------------------------

The table gives the DC gain and phase margin of the three loops on the extracted netlist at every corner and crossing, each at its own supply (``python3 benches/loops.py --netlist build/signoff/ddcc/netlists/ddcc.spice --crossings --codes 0,1,16,31`` on the extraction of commit 55e45ae, whose layout and device list are those of the landed commit). The same run on the schematic netlist gives every gain within 2 dB of these.

.. list-table::
   :header-rows: 1
   :widths: 8 20 24 24 24

   * - loop
     - corner
     - code 1
     - code 16
     - code 31
   * - X
     - tt
     - 44.8 dB, 72 deg
     - 44.6 dB, 63 deg
     - 44.5 dB, 55 deg
   * - X
     - ss_cold
     - 45.5 dB, 73 deg
     - 45.2 dB, 64 deg
     - 45.1 dB, 56 deg
   * - X
     - ff_hot
     - 42.1 dB, 70 deg
     - 42.0 dB, 62 deg
     - 41.9 dB, 54 deg
   * - X
     - sf_cold
     - 45.2 dB, 71 deg
     - 45.0 dB, 62 deg
     - 44.9 dB, 54 deg
   * - X
     - sf_hot
     - 43.4 dB, 71 deg
     - 43.2 dB, 62 deg
     - 43.1 dB, 54 deg
   * - X
     - fs_cold
     - 44.0 dB, 72 deg
     - 43.8 dB, 64 deg
     - 43.6 dB, 56 deg
   * - X
     - fs_hot
     - 43.7 dB, 70 deg
     - 43.6 dB, 63 deg
     - 43.5 dB, 56 deg
   * - X
     - ss_cold_low_vdd
     - 44.1 dB, 73 deg
     - 43.8 dB, 65 deg
     - 43.6 dB, 57 deg
   * - X
     - ss_cold_high_vdd
     - 46.4 dB, 72 deg
     - 46.2 dB, 63 deg
     - 46.1 dB, 56 deg
   * - X
     - ff_hot_low_vdd
     - 41.7 dB, 71 deg
     - 41.6 dB, 62 deg
     - 41.5 dB, 55 deg
   * - X
     - ff_hot_high_vdd
     - 42.4 dB, 70 deg
     - 42.3 dB, 61 deg
     - 42.2 dB, 54 deg
   * - X
     - ss_cold_rc_low
     - 43.3 dB, 70 deg
     - 43.0 dB, 61 deg
     - 42.9 dB, 53 deg
   * - X
     - ff_hot_rc_high
     - 44.4 dB, 73 deg
     - 44.2 dB, 64 deg
     - 44.1 dB, 57 deg
   * - VG
     - tt
     - 52.2 dB, 74 deg
     - 56.6 dB, 71 deg
     - 59.3 dB, 68 deg
   * - VG
     - ss_cold
     - 49.5 dB, 76 deg
     - 49.3 dB, 73 deg
     - 46.6 dB, 70 deg
   * - VG
     - ff_hot
     - 31.3 dB, 71 deg
     - 43.1 dB, 67 deg
     - 49.4 dB, 63 deg
   * - VG
     - sf_cold
     - 37.2 dB, 72 deg
     - 27.4 dB, 71 deg
     - 18.9 dB, 71 deg
   * - VG
     - sf_hot
     - 54.0 dB, 68 deg
     - 58.3 dB, 64 deg
     - 60.7 dB, 61 deg
   * - VG
     - fs_cold
     - 48.3 dB, 79 deg
     - 53.4 dB, 77 deg
     - 56.4 dB, 74 deg
   * - VG
     - fs_hot
     - 7.0 dB, 95 deg
     - 21.1 dB, 74 deg
     - 30.5 dB, 66 deg
   * - VG
     - ss_cold_low_vdd
     - 43.2 dB, 76 deg
     - 36.8 dB, 74 deg
     - 29.6 dB, 73 deg
   * - VG
     - ss_cold_high_vdd
     - 51.8 dB, 76 deg
     - 54.5 dB, 73 deg
     - 55.2 dB, 69 deg
   * - VG
     - ff_hot_low_vdd
     - 33.6 dB, 71 deg
     - 44.6 dB, 67 deg
     - 50.5 dB, 63 deg
   * - VG
     - ff_hot_high_vdd
     - 28.8 dB, 72 deg
     - 41.3 dB, 67 deg
     - 48.1 dB, 64 deg
   * - VG
     - ss_cold_rc_low
     - 49.5 dB, 70 deg
     - 49.3 dB, 68 deg
     - 46.6 dB, 66 deg
   * - VG
     - ff_hot_rc_high
     - 31.3 dB, 76 deg
     - 43.1 dB, 71 deg
     - 49.4 dB, 67 deg
   * - VGP
     - tt
     - 44.2 dB, 69 deg
     - 44.2 dB, 69 deg
     - 44.2 dB, 68 deg
   * - VGP
     - ss_cold
     - 44.4 dB, 70 deg
     - 44.4 dB, 69 deg
     - 44.4 dB, 69 deg
   * - VGP
     - ff_hot
     - 26.1 dB, 75 deg
     - 26.1 dB, 75 deg
     - 26.1 dB, 75 deg
   * - VGP
     - sf_cold
     - 43.5 dB, 69 deg
     - 43.5 dB, 69 deg
     - 43.5 dB, 69 deg
   * - VGP
     - sf_hot
     - 30.1 dB, 71 deg
     - 30.1 dB, 71 deg
     - 30.1 dB, 70 deg
   * - VGP
     - fs_cold
     - 41.8 dB, 68 deg
     - 41.8 dB, 68 deg
     - 41.8 dB, 68 deg
   * - VGP
     - fs_hot
     - 2.7 dB, 134 deg
     - 2.7 dB, 134 deg
     - 2.7 dB, 134 deg
   * - VGP
     - ss_cold_low_vdd
     - 43.9 dB, 70 deg
     - 43.8 dB, 70 deg
     - 43.8 dB, 70 deg
   * - VGP
     - ss_cold_high_vdd
     - 44.7 dB, 69 deg
     - 44.7 dB, 69 deg
     - 44.7 dB, 69 deg
   * - VGP
     - ff_hot_low_vdd
     - 26.1 dB, 75 deg
     - 26.1 dB, 75 deg
     - 26.1 dB, 75 deg
   * - VGP
     - ff_hot_high_vdd
     - 26.1 dB, 75 deg
     - 26.1 dB, 75 deg
     - 26.1 dB, 75 deg
   * - VGP
     - ss_cold_rc_low
     - 44.4 dB, 70 deg
     - 44.4 dB, 70 deg
     - 44.4 dB, 69 deg
   * - VGP
     - ff_hot_rc_high
     - 26.1 dB, 75 deg
     - 26.1 dB, 75 deg
     - 26.1 dB, 75 deg

Every loop holds 20 dB and 45 degrees at every corner and crossing but two. At fs_hot the VG loop keeps 5.9 and 7.0 dB at codes 0 and 1, and the VGP loop 2.7 dB at every code. At sf_cold the VG loop keeps 18.9 dB at code 31, where VG sits near VSS and MA3 has almost no VDS. Elsewhere the least gain is 26.1 dB (VGP loop, the ff_hot crossings) and the least phase margin 53 degrees (X loop, ss_cold_rc_low, code 31). At the three corners, which CI holds, the least gain is 26.1 dB and the least phase margin 54 degrees.

11.5 Misses and attempts
------------------------

Two crossings keep misses after the change, and both stand in ``signoff/pending`` under ``crossings:``.

At fs_hot the lvt PMOS is at its fastest and hottest. The replica halves M5 and M6 (2 x 8/20 um) conduct 6.7 nA with VSG = 0 and their wells at 0.25 V (a single-device ngspice run of the kit models), more than the 5.25 nA that IB and the excess ask at code 1, so no VG below VDD holds the pair at the low codes and MAF has no VSD left to regulate with. Raising the pair's current density far enough (about 3.5 times, for VSG of 40 mV) would take the input halves' area below what the offset needs, or their current past the supply. MBF conducts about 1.2 nA per square at zero VSG there, so the VGP loop loses MBF's control as VGP nears VDD as well. Three attempts are recorded:

1. The sizing with every row judged at every crossing and the VGP loop's devices held (a scratch design file, 18,432 points in three rounds): no point met every target, and the VG loop rule was out of reach alone, best 9.2 dB.
2. The wells on the gate nodes with the sizes of commit dfb5c71 (scratch ``signoff sim`` runs of the schematic): bias_tracking 41.0 % at fs_hot, the pair tracking from code 27, VGP 7 mV below VDD.
3. The final sizing with the VGP loop's mirror, sink and fixed current and the VG loop's mirror searched, and both loops at fs_hot left unjudged with their reasons: after extraction the VG loop keeps 5.9 and 7.0 dB at codes 0 and 1 and the VGP loop 2.7 dB.

At sf_cold, the PMOS at its slowest and coldest, VG sits near VSS at code 31 and MA3 runs with almost no VDS, so the VG loop keeps 18.9 dB after extraction, 1.1 dB short of 20 dB. At sf and 0 C the bias loop also fails below 0.5 V: with VDD at 0.475 V VG sits at VSS (0.1 mV) from code 15 up and the pair no longer follows the code (bias_tracking 0.1 %), and bias_tracking is 27.3 % at 0.49 V and 83.2 % at 0.495 V (the bias bench on the extracted netlist of commit d8d6484 by ``signoff sim`` with sf_cold added as a corner, ``--corner sf_cold --at vdd=0.475,0.49,0.495,0.5``, and VG at each code from a copy of its deck that prints it). This is the other end of the same window: the VSG of the pair at a fixed current spans about 0.47 V from sf_cold at code 31 to fs_hot at code 1, nearly the whole supply. Three attempts are recorded:

1. The sizing with the VG loop judged at every crossing but fs_hot and the VG loop's devices held (scratch design file, 36,864 points): no point met every target; of the 260 points that met every target at the three corners, 258 missed the VG loop at sf_cold.
2. The same with MNA, MA3, MAE and MAF searched as well (27 ranges, 36,864 points): no point met every target; of 752 points that met the corners, 706 missed the VG loop at a crossing.
3. The final sizing, which leaves the VG loop unjudged at sf_cold: 18.9 dB after extraction (19.2 dB on the schematic).

12 Gain errors under mismatch
=============================

The rows judge the gain errors without mismatch. ``PYTHONPATH=. python3 benches/study/mismatch_gain.py --samples 40 --jobs 2`` runs the follower and mirror benches with 40 fixed-seed mismatch samples at each corner on the extracted netlist, and names the devices that set each spread from a sensitivity run of the schematic, which shifts one device at a time by its kit sigma and sums the squares. The sum must lie within a factor of 1.4 of the Monte Carlo sigma, or the study fails.

.. include:: mismatch_gain_table.rst

The current gain holds 3 % as mean plus 3 sigma at every corner (2.19 % at worst, ss_cold), set by the threshold mismatch of M15 against M16; the sizing's rule current_gain_3sigma_pct (2.5 % on the Pelgrom figure) sized the x stage for it, where the core of commit dfb5c71 gave 3.81 % at tt. The voltage gain error holds 2 % at tt and ss_cold (1.84 % and 1.75 %) and misses at ff_hot, 2.26 %, on a nominal error of 1.51 % and a sigma of 0.26 %; R4 against R2 sets 89 % of that spread, through the DC weight of the MIBD network. It stands in ``signoff/pending`` under ``mismatch:``. Three mismatch samples had first landed in a false state of the solver (GN near VSS, X below VSS) at single sweep points; the benches now run with 500 Newton iterations a point and a 1 Tohm shunt, and the follower, mirror and offset benches run a point again with other options where X leaves 0.1 V to 0.4 V.
