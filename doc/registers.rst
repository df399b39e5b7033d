Controller registers
====================

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 8 8 52

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Content
   * - 0x0
     - STATUS
     - 2:0
     - R
     - 0
     - State (0 RESET, 1 BAND, 2 TRACK, 3 ALIGN, 4 INJECT, 5 TRIM, 6 LOCKED, 7 FAILED)
   * -
     -
     - 3
     - R
     - 0
     - lock
   * -
     -
     - 4
     - R
     - 0
     - lor, in the reference domain
   * -
     -
     - 5
     - R
     - 0
     - cal_fail
   * - 0x1
     - BAND
     - 4:0
     - R/W
     - 16
     - Read: band in use. Write: manual band.
   * - 0x2
     - TRIM
     - 6:0
     - R/W
     - 64
     - Read: trim code in use. Write: manual trim code.
   * - 0x3
     - ICP
     - 2:0
     - R/W
     - 0
     - Read: pump current code in use. Write: manual code.
   * - 0x4
     - CONTROL
     - 0
     - R/W
     - 0
     - Band taken from BAND
   * -
     -
     - 1
     - R/W
     - 0
     - Trim taken from TRIM, and no trim search
   * -
     -
     - 2
     - R/W
     - 0
     - icp taken from ICP
   * -
     -
     - 6:4
     - R/W
     - 0
     - Start state, coded as in STATUS (7 starts at RESET)
   * -
     -
     - 7
     - W
     - 0
     - Restart in the start state, clearing cal_fail
   * - 0x5
     - TAU
     - 7:0
     - R/W
     - 16
     - Read: S_c/K_i in use, in units of 2 reference cycles. Write: value used until TRACK measures one.
   * - 0x6
     - GAIN
     - 7:0
     - R
     - 64
     - Frequency change of one pump step, measured at the icp in use, in 64ths of a count per 128 reference cycles (K_i times 4096)
   * - 0x7
     - GAIN_TARGET
     - 7:0
     - R/W
     - 43
     - GAIN that TRACK aims at when it picks icp (43 is K_i of 0.0105). A measured GAIN outside 0.816 to 1.225 of it sends TRACK to the neighbouring code once.
   * - 0x8
     - RESIDUAL
     - 7:0
     - R
     - 0
     - Frequency error at the end of TRACK, counts per 128 reference cycles, two's complement
   * - 0x9
     - FAIL_CAUSE
     - 2:0
     - R
     - 0
     - 1 band out of reach, 2 TRACK timed out twice, 3 no sign change in ALIGN, 4 trim at an end, 5 lock not qualified
   * - 0xA to 0xF
     -
     - 7:0
     - R
     - 0
     - Read as zero
