slicer testbench
.include ../build/hdr/tt.spice
.include ../circuits/slicer.sp
.include ../circuits/deser8.sp

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* Each slicer has its own two-stage buffer, as each clock phase drives one
* slicer in the slice. Edges at the clock pins are about 50 ps.
vclksrc clksrc 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
xclkan clka clksrc vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclkap clka clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xclklown clklow clka vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclklowp clklow clka vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xclkmidn clkmid clka vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclkmidp clkmid clka vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xclkhighn clkhigh clka vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclkhighp clkhigh clka vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SLICERS AT THREE COMMON MODES
* Each input steps at the falling clock edge through 300 ohm. The overdrive is
* 5 mV of alternating sign, with one 200 mV bit of each sign followed by 5 mV
* against it to expose memory. Each output carries the deser8 input flop.
vplow plow 0 pwl(0 {0.9+0.0025} 1.5n {0.9+0.0025} 1.53n {0.9-0.0025} 2.5n {0.9-0.0025} 2.53n {0.9+0.0025} 3.5n {0.9+0.0025} 3.53n {0.9-0.0025} 4.5n {0.9-0.0025} 4.53n {0.9-0.1} 5.5n {0.9-0.1} 5.53n {0.9+0.0025} 6.5n {0.9+0.0025} 6.53n {0.9+0.0025} 7.5n {0.9+0.0025} 7.53n {0.9-0.0025} 8.5n {0.9-0.0025} 8.53n {0.9+0.1} 9.5n {0.9+0.1} 9.53n {0.9-0.0025})
vnlow nlow 0 pwl(0 {0.9-0.0025} 1.5n {0.9-0.0025} 1.53n {0.9+0.0025} 2.5n {0.9+0.0025} 2.53n {0.9-0.0025} 3.5n {0.9-0.0025} 3.53n {0.9+0.0025} 4.5n {0.9+0.0025} 4.53n {0.9+0.1} 5.5n {0.9+0.1} 5.53n {0.9-0.0025} 6.5n {0.9-0.0025} 6.53n {0.9-0.0025} 7.5n {0.9-0.0025} 7.53n {0.9+0.0025} 8.5n {0.9+0.0025} 8.53n {0.9-0.1} 9.5n {0.9-0.1} 9.53n {0.9+0.0025})
rplow plow inplow 300
rnlow nlow innlow 300
xlow inplow innlow clklow outplow outnlow vdd vss slicer
xloadplow outplow clka latchplow vdd vss deser8_flop
xloadnlow outnlow clka latchnlow vdd vss deser8_flop
vpmid pmid 0 pwl(0 {1.15+0.0025} 1.5n {1.15+0.0025} 1.53n {1.15-0.0025} 2.5n {1.15-0.0025} 2.53n {1.15+0.0025} 3.5n {1.15+0.0025} 3.53n {1.15-0.0025} 4.5n {1.15-0.0025} 4.53n {1.15-0.1} 5.5n {1.15-0.1} 5.53n {1.15+0.0025} 6.5n {1.15+0.0025} 6.53n {1.15+0.0025} 7.5n {1.15+0.0025} 7.53n {1.15-0.0025} 8.5n {1.15-0.0025} 8.53n {1.15+0.1} 9.5n {1.15+0.1} 9.53n {1.15-0.0025})
vnmid nmid 0 pwl(0 {1.15-0.0025} 1.5n {1.15-0.0025} 1.53n {1.15+0.0025} 2.5n {1.15+0.0025} 2.53n {1.15-0.0025} 3.5n {1.15-0.0025} 3.53n {1.15+0.0025} 4.5n {1.15+0.0025} 4.53n {1.15+0.1} 5.5n {1.15+0.1} 5.53n {1.15-0.0025} 6.5n {1.15-0.0025} 6.53n {1.15-0.0025} 7.5n {1.15-0.0025} 7.53n {1.15+0.0025} 8.5n {1.15+0.0025} 8.53n {1.15-0.1} 9.5n {1.15-0.1} 9.53n {1.15+0.0025})
rpmid pmid inpmid 300
rnmid nmid innmid 300
xmid inpmid innmid clkmid outpmid outnmid vdd vss slicer
xloadpmid outpmid clka latchpmid vdd vss deser8_flop
xloadnmid outnmid clka latchnmid vdd vss deser8_flop
vphigh phigh 0 pwl(0 {1.4+0.0025} 1.5n {1.4+0.0025} 1.53n {1.4-0.0025} 2.5n {1.4-0.0025} 2.53n {1.4+0.0025} 3.5n {1.4+0.0025} 3.53n {1.4-0.0025} 4.5n {1.4-0.0025} 4.53n {1.4-0.1} 5.5n {1.4-0.1} 5.53n {1.4+0.0025} 6.5n {1.4+0.0025} 6.53n {1.4+0.0025} 7.5n {1.4+0.0025} 7.53n {1.4-0.0025} 8.5n {1.4-0.0025} 8.53n {1.4+0.1} 9.5n {1.4+0.1} 9.53n {1.4-0.0025})
vnhigh nhigh 0 pwl(0 {1.4-0.0025} 1.5n {1.4-0.0025} 1.53n {1.4+0.0025} 2.5n {1.4+0.0025} 2.53n {1.4-0.0025} 3.5n {1.4-0.0025} 3.53n {1.4+0.0025} 4.5n {1.4+0.0025} 4.53n {1.4+0.1} 5.5n {1.4+0.1} 5.53n {1.4-0.0025} 6.5n {1.4-0.0025} 6.53n {1.4-0.0025} 7.5n {1.4-0.0025} 7.53n {1.4+0.0025} 8.5n {1.4+0.0025} 8.53n {1.4-0.1} 9.5n {1.4-0.1} 9.53n {1.4+0.0025})
rphigh phigh inphigh 300
rnhigh nhigh innhigh 300
xhigh inphigh innhigh clkhigh outphigh outnhigh vdd vss slicer
xloadphigh outphigh clka latchphigh vdd vss deser8_flop
xloadnhigh outnhigh clka latchnhigh vdd vss deser8_flop

.control
set num_threads=1
tran 10p 11.5n
let half = v(vdd)[0]/2
compose expected values 1 0 1 0 0 1 1 0 1 0

* DECISIONS AND CLOCK TO OUTPUT
let tcq_low = 0
let errors_low = 0
let cycle = 1
while cycle <= 10
  let tclk = 0
  meas tran tclk when v(clklow)=$&half rise=$&cycle
  let tsample = tclk + 0.98n
  let level = 0
  meas tran level find v(outplow) at=$&tsample
  if (level gt half) <> expected[cycle - 1]
    let errors_low = errors_low + 1
  end
  let tp = 0
  meas tran tp when v(outplow)=$&half cross=1 td=$&tclk
  if (tp gt tclk) & (tp lt tclk + 0.9n)
    let tcq_low = max(tcq_low, tp - tclk)
  end
  let tn = 0
  meas tran tn when v(outnlow)=$&half cross=1 td=$&tclk
  if (tn gt tclk) & (tn lt tclk + 0.9n)
    let tcq_low = max(tcq_low, tn - tclk)
  end
  let cycle = cycle + 1
end
let tcq_low_ps = tcq_low*1e12
echo "tcq_low_ps = $&tcq_low_ps"
echo "errors_low = $&errors_low"
let tcq_mid = 0
let errors_mid = 0
let cycle = 1
while cycle <= 10
  let tclk = 0
  meas tran tclk when v(clkmid)=$&half rise=$&cycle
  let tsample = tclk + 0.98n
  let level = 0
  meas tran level find v(outpmid) at=$&tsample
  if (level gt half) <> expected[cycle - 1]
    let errors_mid = errors_mid + 1
  end
  let tp = 0
  meas tran tp when v(outpmid)=$&half cross=1 td=$&tclk
  if (tp gt tclk) & (tp lt tclk + 0.9n)
    let tcq_mid = max(tcq_mid, tp - tclk)
  end
  let tn = 0
  meas tran tn when v(outnmid)=$&half cross=1 td=$&tclk
  if (tn gt tclk) & (tn lt tclk + 0.9n)
    let tcq_mid = max(tcq_mid, tn - tclk)
  end
  let cycle = cycle + 1
end
let tcq_mid_ps = tcq_mid*1e12
echo "tcq_mid_ps = $&tcq_mid_ps"
echo "errors_mid = $&errors_mid"
let tcq_high = 0
let errors_high = 0
let cycle = 1
while cycle <= 10
  let tclk = 0
  meas tran tclk when v(clkhigh)=$&half rise=$&cycle
  let tsample = tclk + 0.98n
  let level = 0
  meas tran level find v(outphigh) at=$&tsample
  if (level gt half) <> expected[cycle - 1]
    let errors_high = errors_high + 1
  end
  let tp = 0
  meas tran tp when v(outphigh)=$&half cross=1 td=$&tclk
  if (tp gt tclk) & (tp lt tclk + 0.9n)
    let tcq_high = max(tcq_high, tp - tclk)
  end
  let tn = 0
  meas tran tn when v(outnhigh)=$&half cross=1 td=$&tclk
  if (tn gt tclk) & (tn lt tclk + 0.9n)
    let tcq_high = max(tcq_high, tn - tclk)
  end
  let cycle = cycle + 1
end
let tcq_high_ps = tcq_high*1e12
echo "tcq_high_ps = $&tcq_high_ps"
echo "errors_high = $&errors_high"
.endc
.end
