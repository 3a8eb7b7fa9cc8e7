deser8 testbench
.include ../build/hdr/tt.spice
.include ../circuits/deser8.sp

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS
vevensrc evensrc 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
voddsrc oddsrc 0 pulse(0 {vdd} 1.5n 30p 30p 470p 1n)
xevenan evena evensrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xevenap evena evensrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xevenbn clk_e evena vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xevenbp clk_e evena vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoddan odda oddsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoddap odda oddsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoddbn clk_o odda vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoddbp clk_o odda vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SLICER-LIKE DATA
* The pattern is 1110 0100 1011 0001 in time order. Its even bits go to de and
* its odd bits to do, each 250 ps after its own clock edge as a slow slicer
* would give them.
vdesrc desrc 0 pwl(0n 0 0.03n {vdd} 1n {vdd} 1.03n {vdd} 2n {vdd} 2.03n 0 3n 0 3.03n 0 4n 0 4.03n {vdd} 5n {vdd} 5.03n {vdd} 6n {vdd} 6.03n 0 7n 0 7.03n 0 8n 0) r=0 td=1.2n
vdosrc dosrc 0 pwl(0n {vdd} 0.03n {vdd} 1n {vdd} 1.03n 0 2n 0 2.03n {vdd} 3n {vdd} 3.03n 0 4n 0 4.03n 0 5n 0 5.03n {vdd} 6n {vdd} 6.03n 0 7n 0 7.03n {vdd} 8n {vdd}) r=0 td=1.7n
xdean dea desrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeap dea desrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdebn de dea vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdebp de dea vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdoan doa dosrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdoap doa dosrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdobn do doa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdobp do doa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwde de vss 6f
cwdo do vss 6f

* DEVICE UNDER TEST
xdut de do clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 clk_div4 vdd vss deser8

* CORE LOADS
xload0n core0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload0p core0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload1n core1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload1p core1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload2n core2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2p core2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload3n core3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload3p core3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload4n core4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload4p core4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload5n core5 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload5p core5 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload6n core6 q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload6p core6 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload7n core7 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload7p core7 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoreclkn coreclk clk_div4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcoreclkp coreclk clk_div4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 20p 50n
let half = v(vdd)[0]/2

* WORD CHECK
* The divider starts in any phase, so the first whole word picks one of the
* eight even boundaries and every later word must follow it. The candidates
* are the words at those boundaries, read with q0 as the LSB.
compose candidate values 39 73 210 52 141 227 120 158
let errors = 0
let words = 0
let boundary = -1
let edge = 3
while edge <= 11
  let tr = 0
  meas tran tr when v(clk_div4)=$&half rise=$&edge
  if tr = 0
    let errors = errors + 1
  end
  let word = 0
  meas tran bit0 find v(q0) at=$&tr
  let word = word + 1*(bit0 gt half)
  meas tran bit1 find v(q1) at=$&tr
  let word = word + 2*(bit1 gt half)
  meas tran bit2 find v(q2) at=$&tr
  let word = word + 4*(bit2 gt half)
  meas tran bit3 find v(q3) at=$&tr
  let word = word + 8*(bit3 gt half)
  meas tran bit4 find v(q4) at=$&tr
  let word = word + 16*(bit4 gt half)
  meas tran bit5 find v(q5) at=$&tr
  let word = word + 32*(bit5 gt half)
  meas tran bit6 find v(q6) at=$&tr
  let word = word + 64*(bit6 gt half)
  meas tran bit7 find v(q7) at=$&tr
  let word = word + 128*(bit7 gt half)
  if boundary < 0
    let index = 0
    while index < 8
      if candidate[index] = word
        let boundary = index
      end
      let index = index + 1
    end
    if boundary < 0
      let errors = errors + 1
    end
  else
    let position = boundary + 4*words
    let position = position - 8*floor(position/8)
    if candidate[position] <> word
      let errors = errors + 1
    end
  end
  let words = words + 1
  let edge = edge + 1
end

* LOAD TIMING
let tfall = 0
meas tran tfall when v(clk_div4)=$&half fall=8
let tefall = 0
let tsearch = tfall - 0.9n
meas tran tefall when v(clk_e)=$&half fall=1 td=$&tsearch
let twordmax = 0
let tq = 0
meas tran tq when v(q0)=$&half cross=1 td=$&tfall
if (tq gt tfall) & (tq lt tfall + 1n)
  let twordmax = max(twordmax, tq - tfall)
end
let tq = 0
meas tran tq when v(q1)=$&half cross=1 td=$&tfall
if (tq gt tfall) & (tq lt tfall + 1n)
  let twordmax = max(twordmax, tq - tfall)
end
let tq = 0
meas tran tq when v(q2)=$&half cross=1 td=$&tfall
if (tq gt tfall) & (tq lt tfall + 1n)
  let twordmax = max(twordmax, tq - tfall)
end
let tq = 0
meas tran tq when v(q3)=$&half cross=1 td=$&tfall
if (tq gt tfall) & (tq lt tfall + 1n)
  let twordmax = max(twordmax, tq - tfall)
end
let tq = 0
meas tran tq when v(q4)=$&half cross=1 td=$&tfall
if (tq gt tfall) & (tq lt tfall + 1n)
  let twordmax = max(twordmax, tq - tfall)
end
let tq = 0
meas tran tq when v(q5)=$&half cross=1 td=$&tfall
if (tq gt tfall) & (tq lt tfall + 1n)
  let twordmax = max(twordmax, tq - tfall)
end
let tq = 0
meas tran tq when v(q6)=$&half cross=1 td=$&tfall
if (tq gt tfall) & (tq lt tfall + 1n)
  let twordmax = max(twordmax, tq - tfall)
end
let tq = 0
meas tran tq when v(q7)=$&half cross=1 td=$&tfall
if (tq gt tfall) & (tq lt tfall + 1n)
  let twordmax = max(twordmax, tq - tfall)
end
let divider_ps = (tfall - tefall)*1e12
let word_ps = twordmax*1e12
let latency_ps = 4500 + divider_ps + word_ps
let margin_ps = 2000 - word_ps
echo "errors = $&errors"
echo "words = $&words"
echo "boundary = $&boundary"
echo "divider_ps = $&divider_ps"
echo "word_ps = $&word_ps"
echo "latency_ps = $&latency_ps"
echo "margin_ps = $&margin_ps"
.endc
.end
