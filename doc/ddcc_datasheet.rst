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
     - 4/8, 1 and 16/8, 4
     - pull VG up by the excess
   * - MA3, MA4
     - NMOS sink from IREF and PMOS diode at VG
     - 8/20, 4 and 1/12, 1
     - pull VG down, hold VG near VDD at ff_hot
   * - MNP, MBP
     - NMOS sink from IREF at NP, PMOS replica at VGP
     - 4/4, 2 and 16/2, 2
     - replica of M17 and M18, about 4 nA
   * - MB1, MB1C, MBE, MBF, MB3, MB4
     - as MA1 to MA4, around MBP
     - as the A set, one finger each, MB4 4/16
     - replica loop of VGP

4 Hand calculation
==================

4.1 Bias
--------

At 0.5 V the source-gate voltage of an lvt PMOS at a few nA spans about 0.01 V (ff, 75 C, bulk at 0.25 V) to 0.34 V (ss, 0 C) over the corners. A diode-connected replica would leave its copies unsaturated at ff_hot, and a replica sized for ff_hot would leave the IB sink without headroom at ss_cold. The replica loop therefore holds the replica's drain at one NMOS VGS (0.2 V to 0.35 V): the current of M5 and M6 above IB runs in the diode MA1, and its copy, mirrored by MAE and MAF, raises VG until the excess balances the fixed sink MA3 against MAF and MA4. The excess is (I_MA3 - I_MA4)/k with k = 2 (MA1C is half of MA1, MAF four times MAE), about 1 nA at tt, so M5 and M6 carry about IB + 1 nA.

The VG node carries the gates of six large PMOS, about 14 pF, and is the dominant pole of the loop. Its unity-gain frequency is k gm_r / (2 pi C_VG) with gm_r of M5 and M6 (about 190 nS at tt), about 4 kHz, and the IB node (about 1/gm_MA1 with 0.3 pF) stays above it. The loop was a two-stage amplifier in an earlier draft, which relaxed in a transient run at every corner; the present loop holds a constant X over 30 ms at all three corners.

4.2 Gain
--------

At tt each input half carries 4.5 nA with gm = 97 nS, gmb = 33.5 nS and gds = 0.50 nS; M10 has gds = 1.70 nS, and M15 carries 23 nA with gm = 697 nS. R_L of 2000 um at 2000 ohm per square over an effective width of 0.27 um is 14.8 MOhm.

* First stage from Y1: gm = 2 x 33.5 nS x 1/2 (DC weight) = 33.5 nS into g_GN = 2 x 0.50 + 1.70 = 2.70 nS, a gain of 12.4.
* Second stage for a Y1 step: X sees gds15 + gds17 = 13.9 nS and, through R4 to a bulk that moves by half of X, 1/(2 R_L) = 33.8 nS, a gain of 697/47.7 = 14.6.
* Loop gain 181, so the gain error from Y1 is 1/182 = 0.55 %. For a Y2 step the bulk BB stays still, X sees 1/R_L = 67.6 nS and the error is 0.94 %.

4.3 Bandwidth
-------------

C_B (0.97 pF) and the gate-to-bulk capacitance of the three devices on each bulk (about 6.3 pF) set the high-frequency weight of an input to 0.12 against 0.5 at DC, with the transition near 2.6 kHz. Near 1.4 kHz the weight is about 0.44, so the loop transconductance is 67 nS x 0.44 = 29.5 nS, and with C_C = 5 pF the loop crosses unity near 0.94 kHz. The X pole (gm15/C_L = 11 kHz) stays far above it.

4.4 Offset
----------

The kit's mismatch coefficients are 10.89 mV um for the lvt PMOS and 5.456 mV um for the lvt NMOS, per device.

* Input sides of 2000 um2: sigma(dVth) = 10.89 x sqrt(2)/sqrt(2000) = 0.344 mV, referred to the bulk by gm/gmb = 2.90 and to X by the DC weight of 2: 2.0 mV.
* Loads of 800 um2: sigma(dVth) = 0.273 mV, a current error of 269 nS x 0.273 mV = 73 pA, referred to the bulk by 67 nS and to X by 2: 2.2 mV.
* Together 3.0 mV sigma, so 9 mV at 3 sigma against 15 mV.

4.5 MIBD path
-------------

The source-bulk junction of each bulk-driven device is forward biased by about 0.25 V. With VDD on the inner strip of each two-finger device, ngspice gives about 0.26 mV of bulk shift at ff_hot and about 0.01 mV at tt, well inside the 5 mV that the plan sets, so R_L could be chosen for loop gain alone.

5 Results
=========

To be filled from the extracted run.

6 Supply rejection
==================

To be filled from the extracted run.
