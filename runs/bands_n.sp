bands_n
* written by runs/staircases.py
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC STAIRCASE
* 0.40 V to 1.00 V and back in 10 mV stairs of 6 us, after one stair at 0.39 V
vdac dac 0 pwl(0 0.39
+ 6u 0.39 6.02u 0.40
+ 12u 0.40 12.02u 0.41
+ 18u 0.41 18.02u 0.42
+ 24u 0.42 24.02u 0.43
+ 30u 0.43 30.02u 0.44
+ 36u 0.44 36.02u 0.45
+ 42u 0.45 42.02u 0.46
+ 48u 0.46 48.02u 0.47
+ 54u 0.47 54.02u 0.48
+ 60u 0.48 60.02u 0.49
+ 66u 0.49 66.02u 0.50
+ 72u 0.50 72.02u 0.51
+ 78u 0.51 78.02u 0.52
+ 84u 0.52 84.02u 0.53
+ 90u 0.53 90.02u 0.54
+ 96u 0.54 96.02u 0.55
+ 102u 0.55 102.02u 0.56
+ 108u 0.56 108.02u 0.57
+ 114u 0.57 114.02u 0.58
+ 120u 0.58 120.02u 0.59
+ 126u 0.59 126.02u 0.60
+ 132u 0.60 132.02u 0.61
+ 138u 0.61 138.02u 0.62
+ 144u 0.62 144.02u 0.63
+ 150u 0.63 150.02u 0.64
+ 156u 0.64 156.02u 0.65
+ 162u 0.65 162.02u 0.66
+ 168u 0.66 168.02u 0.67
+ 174u 0.67 174.02u 0.68
+ 180u 0.68 180.02u 0.69
+ 186u 0.69 186.02u 0.70
+ 192u 0.70 192.02u 0.71
+ 198u 0.71 198.02u 0.72
+ 204u 0.72 204.02u 0.73
+ 210u 0.73 210.02u 0.74
+ 216u 0.74 216.02u 0.75
+ 222u 0.75 222.02u 0.76
+ 228u 0.76 228.02u 0.77
+ 234u 0.77 234.02u 0.78
+ 240u 0.78 240.02u 0.79
+ 246u 0.79 246.02u 0.80
+ 252u 0.80 252.02u 0.81
+ 258u 0.81 258.02u 0.82
+ 264u 0.82 264.02u 0.83
+ 270u 0.83 270.02u 0.84
+ 276u 0.84 276.02u 0.85
+ 282u 0.85 282.02u 0.86
+ 288u 0.86 288.02u 0.87
+ 294u 0.87 294.02u 0.88
+ 300u 0.88 300.02u 0.89
+ 306u 0.89 306.02u 0.90
+ 312u 0.90 312.02u 0.91
+ 318u 0.91 318.02u 0.92
+ 324u 0.92 324.02u 0.93
+ 330u 0.93 330.02u 0.94
+ 336u 0.94 336.02u 0.95
+ 342u 0.95 342.02u 0.96
+ 348u 0.96 348.02u 0.97
+ 354u 0.97 354.02u 0.98
+ 360u 0.98 360.02u 0.99
+ 366u 0.99 366.02u 1.00
+ 372u 1.00 372.02u 0.99
+ 378u 0.99 378.02u 0.98
+ 384u 0.98 384.02u 0.97
+ 390u 0.97 390.02u 0.96
+ 396u 0.96 396.02u 0.95
+ 402u 0.95 402.02u 0.94
+ 408u 0.94 408.02u 0.93
+ 414u 0.93 414.02u 0.92
+ 420u 0.92 420.02u 0.91
+ 426u 0.91 426.02u 0.90
+ 432u 0.90 432.02u 0.89
+ 438u 0.89 438.02u 0.88
+ 444u 0.88 444.02u 0.87
+ 450u 0.87 450.02u 0.86
+ 456u 0.86 456.02u 0.85
+ 462u 0.85 462.02u 0.84
+ 468u 0.84 468.02u 0.83
+ 474u 0.83 474.02u 0.82
+ 480u 0.82 480.02u 0.81
+ 486u 0.81 486.02u 0.80
+ 492u 0.80 492.02u 0.79
+ 498u 0.79 498.02u 0.78
+ 504u 0.78 504.02u 0.77
+ 510u 0.77 510.02u 0.76
+ 516u 0.76 516.02u 0.75
+ 522u 0.75 522.02u 0.74
+ 528u 0.74 528.02u 0.73
+ 534u 0.73 534.02u 0.72
+ 540u 0.72 540.02u 0.71
+ 546u 0.71 546.02u 0.70
+ 552u 0.70 552.02u 0.69
+ 558u 0.69 558.02u 0.68
+ 564u 0.68 564.02u 0.67
+ 570u 0.67 570.02u 0.66
+ 576u 0.66 576.02u 0.65
+ 582u 0.65 582.02u 0.64
+ 588u 0.64 588.02u 0.63
+ 594u 0.63 594.02u 0.62
+ 600u 0.62 600.02u 0.61
+ 606u 0.61 606.02u 0.60
+ 612u 0.60 612.02u 0.59
+ 618u 0.59 618.02u 0.58
+ 624u 0.58 624.02u 0.57
+ 630u 0.57 630.02u 0.56
+ 636u 0.56 636.02u 0.55
+ 642u 0.55 642.02u 0.54
+ 648u 0.54 648.02u 0.53
+ 654u 0.53 654.02u 0.52
+ 660u 0.52 660.02u 0.51
+ 666u 0.51 666.02u 0.50
+ 672u 0.50 672.02u 0.49
+ 678u 0.49 678.02u 0.48
+ 684u 0.48 684.02u 0.47
+ 690u 0.47 690.02u 0.46
+ 696u 0.46 696.02u 0.45
+ 702u 0.45 702.02u 0.44
+ 708u 0.44 708.02u 0.43
+ 714u 0.43 714.02u 0.42
+ 720u 0.42 720.02u 0.41
+ 726u 0.41 726.02u 0.40)
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 30p

.options method=gear reltol=1e-4

.control
save v(dac) v(vout)
tran 10n 732u 0 20n
set wr_singlescale
set wr_vecnames
wrdata bands_n.txt v(dac) v(vout)
.endc
.end
