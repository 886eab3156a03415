=====================================================
Artoq adaptation of the published quadrature generator
=====================================================

1. Origin
=========

The oscillator and the polyphase network follow "A 3.2-GHz Quadrature Signal
Generator Based on a Single-Stage LC VCO in 0.25-um CMOS Process" (Lin, Wang,
Chiu, Lu and Chuang), sections 2.1 and 2.2 and Table I. That design runs a
PMOS cross-coupled LC oscillator at 3.19 GHz from 2.5 V and feeds a passive
three-stage RC network whose outputs drive 50 ohm loads through common-source
buffers. Artoq carries the technique to SKY130 at 1.8 V and closes it in an
integer-N charge-pump loop.

2. Changes
==========

Each change from the published design is listed in the following table with
its reason.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Item
     - Published
     - Artoq
   * - Network stage
     - 200 ohm and 0.33 pF, printed as a 240 kHz resonance
     - The printed pair has its pole at 1/(2 pi 200 ohm 0.33 pF) = 2.41 GHz,
       not 240 kHz. The poles are re-derived around 3.2 GHz (about 2.6, 3.2
       and 3.9 GHz) with res_high_po and cap_mim_m3_1 at about 500 ohm, so
       the source followers can drive the network without clipping.
   * - Supply
     - 2.5 V
     - 1.8 V. The pair, tail and followers are sized for 1.71 V at the slow
       corner.
   * - Tuning range
     - One varactor pair, 3.19 to 4.09 GHz
     - A 3-bit switched MIM bank (eight bands of about 60 MHz) so that 3.15
       to 3.25 GHz stays covered when the MIM moves 11.5% and the
       transistors move with process.
   * - Varactor
     - MOS varactor in series with 0.55 pF
     - pfet_01v8 with source, drain and well on vctrl, in three slices whose
       gates sit on the tank side of their series MIM at biases about 0.3 V
       apart, so the summed gain stays flat over the 0.5 to 1.3 V window.
   * - Tank readers
     - Pair devices M3 and M4 as common-drain outputs
     - A separate driver block of two low-Vt NMOS source followers at 3 mA,
       AC-coupled from the tank and replica-biased with their sources near
       0.5 V, because the tank's common mode is 0 V on the coil model and a
       DC-coupled reader has no headroom there. PMOS followers with their
       sources near 0.85 V were tried first and put 99 fF on each tank side.
   * - Outputs
     - Common-source buffers into 50 ohm
     - Four AC-coupled self-biased inverter buffers, each driving 20 fF of
       multiplexer input, since the clocks stay on chip.

3. What was kept
================

The all-PMOS cross-coupled pair, the series capacitor between the tank and
the varactor, the coil value of 3.715 nH and the three-stage RC network with
each capacitor joined to the next branch's resistor are kept as published.
