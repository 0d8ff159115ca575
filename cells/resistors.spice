* ------------------------------------------------------------------------------
*  resistors.spice    R_PTAT and R_BE with its trim segments
* ------------------------------------------------------------------------------

.subckt resistors node_bp line_b rbe_top tap6 tap5 tap4 tap3 tap2 tap1 vss

* One rppd unit segment, 3 um wide and 148 um long (12.8 kOhm), serves both
* resistors, so their ratio alpha = R_BE/R_PTAT follows the segment count and
* the sheet corner cancels. The width keeps the ratio sigma near 0.04 %.

* ------------------------------------------------------------------------------
*  R_PTAT, four units and a head segment (51.3 kOhm)
* ------------------------------------------------------------------------------
xrp0    node_bp  rp1      vss  rppd w=3u l=148u
xrp1    rp1      rp2      vss  rppd w=3u l=148u
xrp2    rp2      rp3      vss  rppd w=3u l=148u
xrp3    rp3      rp4      vss  rppd w=3u l=148u

* A short head segment raises R_PTAT by 0.27 % (138 Ohm), which centres the
* untrimmed reading at 27 C, typical, on mid code 32.
xrp4    rp4      line_b   vss  rppd w=3u l=1.33u

* ------------------------------------------------------------------------------
*  R_BE, 31 fixed units plus the trim string
* ------------------------------------------------------------------------------
xrb0     rbe_top  rb1      vss  rppd w=3u l=148u
xrb1     rb1      rb2      vss  rppd w=3u l=148u
xrb2     rb2      rb3      vss  rppd w=3u l=148u
xrb3     rb3      rb4      vss  rppd w=3u l=148u
xrb4     rb4      rb5      vss  rppd w=3u l=148u
xrb5     rb5      rb6      vss  rppd w=3u l=148u
xrb6     rb6      rb7      vss  rppd w=3u l=148u
xrb7     rb7      rb8      vss  rppd w=3u l=148u
xrb8     rb8      rb9      vss  rppd w=3u l=148u
xrb9     rb9      rb10     vss  rppd w=3u l=148u
xrb10    rb10     rb11     vss  rppd w=3u l=148u
xrb11    rb11     rb12     vss  rppd w=3u l=148u
xrb12    rb12     rb13     vss  rppd w=3u l=148u
xrb13    rb13     rb14     vss  rppd w=3u l=148u
xrb14    rb14     rb15     vss  rppd w=3u l=148u
xrb15    rb15     rb16     vss  rppd w=3u l=148u
xrb16    rb16     rb17     vss  rppd w=3u l=148u
xrb17    rb17     rb18     vss  rppd w=3u l=148u
xrb18    rb18     rb19     vss  rppd w=3u l=148u
xrb19    rb19     rb20     vss  rppd w=3u l=148u
xrb20    rb20     rb21     vss  rppd w=3u l=148u
xrb21    rb21     rb22     vss  rppd w=3u l=148u
xrb22    rb22     rb23     vss  rppd w=3u l=148u
xrb23    rb23     rb24     vss  rppd w=3u l=148u
xrb24    rb24     rb25     vss  rppd w=3u l=148u
xrb25    rb25     rb26     vss  rppd w=3u l=148u
xrb26    rb26     rb27     vss  rppd w=3u l=148u
xrb27    rb27     rb28     vss  rppd w=3u l=148u
xrb28    rb28     rb29     vss  rppd w=3u l=148u
xrb29    rb29     rb30     vss  rppd w=3u l=148u
xrb30    rb30     tap6     vss  rppd w=3u l=148u

* Binary segments of 0.1 % of R_BE (409.6 Ohm) upwards. Code 32 puts 13.1 kOhm
* in series, so R_BE is 409.9 kOhm at mid code; one step is about 0.19 C.
* Lengths allow for the 23 Ohm of the two heads.
xrt5     tap6     tap5     vss  rppd w=3u l=151.6u  $ bit 5, 13.1 kOhm
xrt4     tap5     tap4     vss  rppd w=3u l=75.65u  $ bit 4, 6.55 kOhm
xrt3     tap4     tap3     vss  rppd w=3u l=37.69u  $ bit 3, 3.28 kOhm
xrt2     tap3     tap2     vss  rppd w=3u l=18.71u  $ bit 2, 1.64 kOhm
xrt1     tap2     tap1     vss  rppd w=3u l=9.22u   $ bit 1, 819 Ohm
xrt0     tap1     vss      vss  rppd w=3u l=4.47u   $ bit 0, 410 Ohm

.ends resistors
