bands_p
* written by runs/staircases.py
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC STAIRCASE
* VDD - 1.40 V to VDD - 0.60 V and back in 10 mV stairs of 6 us, after one stair at VDD - 1.41 V
vdac dac 0 pwl(0 {vdd-1.41}
+ 6u {vdd-1.41} 6.02u {vdd-1.40}
+ 12u {vdd-1.40} 12.02u {vdd-1.39}
+ 18u {vdd-1.39} 18.02u {vdd-1.38}
+ 24u {vdd-1.38} 24.02u {vdd-1.37}
+ 30u {vdd-1.37} 30.02u {vdd-1.36}
+ 36u {vdd-1.36} 36.02u {vdd-1.35}
+ 42u {vdd-1.35} 42.02u {vdd-1.34}
+ 48u {vdd-1.34} 48.02u {vdd-1.33}
+ 54u {vdd-1.33} 54.02u {vdd-1.32}
+ 60u {vdd-1.32} 60.02u {vdd-1.31}
+ 66u {vdd-1.31} 66.02u {vdd-1.30}
+ 72u {vdd-1.30} 72.02u {vdd-1.29}
+ 78u {vdd-1.29} 78.02u {vdd-1.28}
+ 84u {vdd-1.28} 84.02u {vdd-1.27}
+ 90u {vdd-1.27} 90.02u {vdd-1.26}
+ 96u {vdd-1.26} 96.02u {vdd-1.25}
+ 102u {vdd-1.25} 102.02u {vdd-1.24}
+ 108u {vdd-1.24} 108.02u {vdd-1.23}
+ 114u {vdd-1.23} 114.02u {vdd-1.22}
+ 120u {vdd-1.22} 120.02u {vdd-1.21}
+ 126u {vdd-1.21} 126.02u {vdd-1.20}
+ 132u {vdd-1.20} 132.02u {vdd-1.19}
+ 138u {vdd-1.19} 138.02u {vdd-1.18}
+ 144u {vdd-1.18} 144.02u {vdd-1.17}
+ 150u {vdd-1.17} 150.02u {vdd-1.16}
+ 156u {vdd-1.16} 156.02u {vdd-1.15}
+ 162u {vdd-1.15} 162.02u {vdd-1.14}
+ 168u {vdd-1.14} 168.02u {vdd-1.13}
+ 174u {vdd-1.13} 174.02u {vdd-1.12}
+ 180u {vdd-1.12} 180.02u {vdd-1.11}
+ 186u {vdd-1.11} 186.02u {vdd-1.10}
+ 192u {vdd-1.10} 192.02u {vdd-1.09}
+ 198u {vdd-1.09} 198.02u {vdd-1.08}
+ 204u {vdd-1.08} 204.02u {vdd-1.07}
+ 210u {vdd-1.07} 210.02u {vdd-1.06}
+ 216u {vdd-1.06} 216.02u {vdd-1.05}
+ 222u {vdd-1.05} 222.02u {vdd-1.04}
+ 228u {vdd-1.04} 228.02u {vdd-1.03}
+ 234u {vdd-1.03} 234.02u {vdd-1.02}
+ 240u {vdd-1.02} 240.02u {vdd-1.01}
+ 246u {vdd-1.01} 246.02u {vdd-1.00}
+ 252u {vdd-1.00} 252.02u {vdd-0.99}
+ 258u {vdd-0.99} 258.02u {vdd-0.98}
+ 264u {vdd-0.98} 264.02u {vdd-0.97}
+ 270u {vdd-0.97} 270.02u {vdd-0.96}
+ 276u {vdd-0.96} 276.02u {vdd-0.95}
+ 282u {vdd-0.95} 282.02u {vdd-0.94}
+ 288u {vdd-0.94} 288.02u {vdd-0.93}
+ 294u {vdd-0.93} 294.02u {vdd-0.92}
+ 300u {vdd-0.92} 300.02u {vdd-0.91}
+ 306u {vdd-0.91} 306.02u {vdd-0.90}
+ 312u {vdd-0.90} 312.02u {vdd-0.89}
+ 318u {vdd-0.89} 318.02u {vdd-0.88}
+ 324u {vdd-0.88} 324.02u {vdd-0.87}
+ 330u {vdd-0.87} 330.02u {vdd-0.86}
+ 336u {vdd-0.86} 336.02u {vdd-0.85}
+ 342u {vdd-0.85} 342.02u {vdd-0.84}
+ 348u {vdd-0.84} 348.02u {vdd-0.83}
+ 354u {vdd-0.83} 354.02u {vdd-0.82}
+ 360u {vdd-0.82} 360.02u {vdd-0.81}
+ 366u {vdd-0.81} 366.02u {vdd-0.80}
+ 372u {vdd-0.80} 372.02u {vdd-0.79}
+ 378u {vdd-0.79} 378.02u {vdd-0.78}
+ 384u {vdd-0.78} 384.02u {vdd-0.77}
+ 390u {vdd-0.77} 390.02u {vdd-0.76}
+ 396u {vdd-0.76} 396.02u {vdd-0.75}
+ 402u {vdd-0.75} 402.02u {vdd-0.74}
+ 408u {vdd-0.74} 408.02u {vdd-0.73}
+ 414u {vdd-0.73} 414.02u {vdd-0.72}
+ 420u {vdd-0.72} 420.02u {vdd-0.71}
+ 426u {vdd-0.71} 426.02u {vdd-0.70}
+ 432u {vdd-0.70} 432.02u {vdd-0.69}
+ 438u {vdd-0.69} 438.02u {vdd-0.68}
+ 444u {vdd-0.68} 444.02u {vdd-0.67}
+ 450u {vdd-0.67} 450.02u {vdd-0.66}
+ 456u {vdd-0.66} 456.02u {vdd-0.65}
+ 462u {vdd-0.65} 462.02u {vdd-0.64}
+ 468u {vdd-0.64} 468.02u {vdd-0.63}
+ 474u {vdd-0.63} 474.02u {vdd-0.62}
+ 480u {vdd-0.62} 480.02u {vdd-0.61}
+ 486u {vdd-0.61} 486.02u {vdd-0.60}
+ 492u {vdd-0.60} 492.02u {vdd-0.61}
+ 498u {vdd-0.61} 498.02u {vdd-0.62}
+ 504u {vdd-0.62} 504.02u {vdd-0.63}
+ 510u {vdd-0.63} 510.02u {vdd-0.64}
+ 516u {vdd-0.64} 516.02u {vdd-0.65}
+ 522u {vdd-0.65} 522.02u {vdd-0.66}
+ 528u {vdd-0.66} 528.02u {vdd-0.67}
+ 534u {vdd-0.67} 534.02u {vdd-0.68}
+ 540u {vdd-0.68} 540.02u {vdd-0.69}
+ 546u {vdd-0.69} 546.02u {vdd-0.70}
+ 552u {vdd-0.70} 552.02u {vdd-0.71}
+ 558u {vdd-0.71} 558.02u {vdd-0.72}
+ 564u {vdd-0.72} 564.02u {vdd-0.73}
+ 570u {vdd-0.73} 570.02u {vdd-0.74}
+ 576u {vdd-0.74} 576.02u {vdd-0.75}
+ 582u {vdd-0.75} 582.02u {vdd-0.76}
+ 588u {vdd-0.76} 588.02u {vdd-0.77}
+ 594u {vdd-0.77} 594.02u {vdd-0.78}
+ 600u {vdd-0.78} 600.02u {vdd-0.79}
+ 606u {vdd-0.79} 606.02u {vdd-0.80}
+ 612u {vdd-0.80} 612.02u {vdd-0.81}
+ 618u {vdd-0.81} 618.02u {vdd-0.82}
+ 624u {vdd-0.82} 624.02u {vdd-0.83}
+ 630u {vdd-0.83} 630.02u {vdd-0.84}
+ 636u {vdd-0.84} 636.02u {vdd-0.85}
+ 642u {vdd-0.85} 642.02u {vdd-0.86}
+ 648u {vdd-0.86} 648.02u {vdd-0.87}
+ 654u {vdd-0.87} 654.02u {vdd-0.88}
+ 660u {vdd-0.88} 660.02u {vdd-0.89}
+ 666u {vdd-0.89} 666.02u {vdd-0.90}
+ 672u {vdd-0.90} 672.02u {vdd-0.91}
+ 678u {vdd-0.91} 678.02u {vdd-0.92}
+ 684u {vdd-0.92} 684.02u {vdd-0.93}
+ 690u {vdd-0.93} 690.02u {vdd-0.94}
+ 696u {vdd-0.94} 696.02u {vdd-0.95}
+ 702u {vdd-0.95} 702.02u {vdd-0.96}
+ 708u {vdd-0.96} 708.02u {vdd-0.97}
+ 714u {vdd-0.97} 714.02u {vdd-0.98}
+ 720u {vdd-0.98} 720.02u {vdd-0.99}
+ 726u {vdd-0.99} 726.02u {vdd-1.00}
+ 732u {vdd-1.00} 732.02u {vdd-1.01}
+ 738u {vdd-1.01} 738.02u {vdd-1.02}
+ 744u {vdd-1.02} 744.02u {vdd-1.03}
+ 750u {vdd-1.03} 750.02u {vdd-1.04}
+ 756u {vdd-1.04} 756.02u {vdd-1.05}
+ 762u {vdd-1.05} 762.02u {vdd-1.06}
+ 768u {vdd-1.06} 768.02u {vdd-1.07}
+ 774u {vdd-1.07} 774.02u {vdd-1.08}
+ 780u {vdd-1.08} 780.02u {vdd-1.09}
+ 786u {vdd-1.09} 786.02u {vdd-1.10}
+ 792u {vdd-1.10} 792.02u {vdd-1.11}
+ 798u {vdd-1.11} 798.02u {vdd-1.12}
+ 804u {vdd-1.12} 804.02u {vdd-1.13}
+ 810u {vdd-1.13} 810.02u {vdd-1.14}
+ 816u {vdd-1.14} 816.02u {vdd-1.15}
+ 822u {vdd-1.15} 822.02u {vdd-1.16}
+ 828u {vdd-1.16} 828.02u {vdd-1.17}
+ 834u {vdd-1.17} 834.02u {vdd-1.18}
+ 840u {vdd-1.18} 840.02u {vdd-1.19}
+ 846u {vdd-1.19} 846.02u {vdd-1.20}
+ 852u {vdd-1.20} 852.02u {vdd-1.21}
+ 858u {vdd-1.21} 858.02u {vdd-1.22}
+ 864u {vdd-1.22} 864.02u {vdd-1.23}
+ 870u {vdd-1.23} 870.02u {vdd-1.24}
+ 876u {vdd-1.24} 876.02u {vdd-1.25}
+ 882u {vdd-1.25} 882.02u {vdd-1.26}
+ 888u {vdd-1.26} 888.02u {vdd-1.27}
+ 894u {vdd-1.27} 894.02u {vdd-1.28}
+ 900u {vdd-1.28} 900.02u {vdd-1.29}
+ 906u {vdd-1.29} 906.02u {vdd-1.30}
+ 912u {vdd-1.30} 912.02u {vdd-1.31}
+ 918u {vdd-1.31} 918.02u {vdd-1.32}
+ 924u {vdd-1.32} 924.02u {vdd-1.33}
+ 930u {vdd-1.33} 930.02u {vdd-1.34}
+ 936u {vdd-1.34} 936.02u {vdd-1.35}
+ 942u {vdd-1.35} 942.02u {vdd-1.36}
+ 948u {vdd-1.36} 948.02u {vdd-1.37}
+ 954u {vdd-1.37} 954.02u {vdd-1.38}
+ 960u {vdd-1.38} 960.02u {vdd-1.39}
+ 966u {vdd-1.39} 966.02u {vdd-1.40})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 30p

.options method=gear reltol=1e-4

.control
save v(dac) v(vout)
tran 10n 972u 0 20n
set wr_singlescale
set wr_vecnames
wrdata bands_p.txt v(dac) v(vout)
.endc
.end
