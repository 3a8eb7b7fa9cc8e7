vref_dac transfer, current and eq kick
.include build/hdr/tt.spice
.include circuits/vref_dac.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vvss vss 0 0

* CODE COUNTER THROUGH 1 KOHM
* The code counts up once every 2 us, so code k is held from 2k us to 2k+2 us. Bit i moves 20i ns late
* because edges that coincide to the last digit stalled the time step at ff_cold.
vc0 c0_src 0 pulse(0 {vdd} 2u 5n 5n 1.995u 4u)
vc1 c1_src 0 pulse(0 {vdd} 4.02u 5n 5n 3.995u 8u)
vc2 c2_src 0 pulse(0 {vdd} 8.04u 5n 5n 7.995u 16u)
vc3 c3_src 0 pulse(0 {vdd} 16.06u 5n 5n 15.995u 32u)
vc4 c4_src 0 pulse(0 {vdd} 32.08u 5n 5n 31.995u 64u)
vc5 c5_src 0 pulse(0 {vdd} 64.1u 5n 5n 63.995u 128u)
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
rc5 c5_src c5 1k

* EQ INPUT KICK
* A 300 mV step couples through 20 fF during code 32, up at 64.5 us and down at 65 us.
vkick kick 0 pulse(1.0 1.3 64.5u 50p 50p 0.5u 200u)
ckick kick vref 20f

xdac c0 c1 c2 c3 c4 c5 vref vddq vss vref_dac

.options num_threads=1 method=gear
.csparam vddqc={vddq}
.csparam vddc={vdd}
.control
set num_threads=1

* QUIET COST AT CODE 32
* This run comes first because ngspice reports the transient time summed over runs. The step is
* held at 5 ps, as in the eq pulse deck.
alter @vc5[pulse] = [ $&vddc $&vddc 0 5n 5n 1 2 ]
tran 5p 100n 0 5p
echo "quiet run, 100 ns at code 32"
rusage trantime
meas tran vquiet avg v(vref) from=1n to=100n
let quiet_code32_vddq = vquiet/vddqc
set quiet = "$&quiet_code32_vddq"
alter @vc5[pulse] = [ 0 $&vddc 64.1u 5n 5n 63.995u 128u ]

tran 2n 128u

* TRANSFER
let codes = vector(64)
let k = 0
while k < 64
  let ts = 2e-6*k + 1.95e-6
  meas tran vk find v(vref) at=$&ts
  let codes[k] = vk
  let k = k + 1
end
let frac = codes/vddqc
let steps = codes[1,63] - codes[0,62]
let lsb = (codes[63] - codes[0])/63
let dnl = abs(steps/lsb - 1)
let vref_low = frac[0]
let vref_high = frac[63]
let vref_code32 = frac[32]
let lsb_mv = lsb*1e3
let step_max_mv = vecmax(steps)*1e3
let step_min_mv = vecmin(steps)*1e3
let dnl_lsb = vecmax(dnl)

* SETTLING
* Code 0 to 1 is the slowest step because the pfets pass the lowest taps with the least overdrive.
* The band check after each crossing catches an overshoot that the crossing alone would miss.
let near = codes[33] - 0.1*lsb
meas tran t_settle when v(vref)=$&near rise=1 td=66u
let settle_ns = (t_settle - 66e-6)*1e9
meas tran band_top max v(vref) from=$&t_settle to=67.9u
meas tran band_bottom min v(vref) from=$&t_settle to=67.9u
let near_low = codes[1] - 0.1*lsb
meas tran t_settle_low when v(vref)=$&near_low rise=1 td=2u
let settle_low_ns = (t_settle_low - 2e-6)*1e9
meas tran band_low_top max v(vref) from=$&t_settle_low to=3.9u
meas tran band_low_bottom min v(vref) from=$&t_settle_low to=3.9u
let band_lsb = max(abs(band_top - codes[33]), abs(band_bottom - codes[33]))/lsb
let band_low_lsb = max(abs(band_low_top - codes[1]), abs(band_low_bottom - codes[1]))/lsb
let band_worst_lsb = max(band_lsb, band_low_lsb)

* CURRENT
meas tran i_vddq avg i(vvddq) from=1u to=128u
meas tran i_peak min i(vvddq) from=1u to=128u
let i_vddq_ma = -i_vddq*1e3

* KICK
* The ladder recovers over hundreds of ns, so the jump across each 50 ps edge is the kick.
meas tran v_up0 find v(vref) at=64.499u
meas tran v_up1 find v(vref) at=64.5002u
meas tran v_down0 find v(vref) at=64.999u
meas tran v_down1 find v(vref) at=65.0002u
let kick_up = v_up1 - v_up0
let kick_down = v_down0 - v_down1
let kick_mv = 1e3*(kick_up + kick_down + abs(kick_up - kick_down))/2

echo "vref_low_vddq = $&vref_low"
echo "vref_high_vddq = $&vref_high"
echo "vref_code32_vddq = $&vref_code32"
echo "lsb_mv = $&lsb_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "i_vddq_ma = $&i_vddq_ma"
echo "kick_mv = $&kick_mv"
echo "settle_ns = $&settle_ns"
echo "settle_low_ns = $&settle_low_ns"
echo "band_after_settle_lsb = $&band_worst_lsb"
echo "quiet_code32_vddq = $quiet"
.endc
.end
