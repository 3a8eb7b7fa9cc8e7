# Eq input range run (R4)

The eq was simulated as a schematic with `python3 benches/eq_range.py --corner CORNER` at ss_hot, tt and
ff_cold. Each run sweeps the pad from 0.35 VDDQ to VDDQ in 10 mV steps with vref from the vref_dac at
code 32 (0.70 VDDQ), and then sweeps vref over the DAC's range of 0.55 to 0.85 VDDQ with the pad held at
0.70 VDDQ. The vref sweep drives vref from a source behind 2 kohm, because the DAC moves only by code.
Codes 0 and 7 are run, since code 7 puts the largest Rs between the ctle sources. The slicers load the
outputs as in the ac run.

The margin is Vds - Vdsat from the BSIM operating point, taken over every MOSFET of ctle, afeq and ncap
except the switches and the code inverters (xrsshort, xcsswitch, xcslowswitch, xbypass, xinv). Those
carry no bias current and sit in triode or cut-off by design.

## Results

Every amplifying and bias device stays saturated over the whole range at every corner. The lowest margin
is 83 mV at ss_hot, in ctle.xtailp at 0.599 V. At tt it is 134 mV and at ff_cold 141 mV. At full steering
each output swings over 0.95 to 1.42 V at ss_hot and 1.06 to 1.58 V at ff_cold, while the output common
mode stays within 1.18 to 1.32 V.

The range comes from the input divider in ctle, which maps the pad's 0.60 to 1.71 V at ss_hot onto 0.88
to 1.48 V at the ctle gates. That costs 5.3 dB of gain ahead of the pair and adds the divider's kT/C,
about 0.2 mV rms differential at the gates (estimate). The total noise at code 7, 1 MHz to 2 GHz, is 0.95
mV rms at the output and 0.74 mV rms referred to the pad at tt (0.88 mV at ss_hot, from a .noise run).
The vref side carries the same divider, ten times higher in resistance, behind a follower, so it draws no
current from the DAC. The follower's finite gain scales the distance of vref from 0.7 VDDQ by about 0.93,
which is 17 to 21 mV at the ends of the DAC range and under 3 mV at code 32.

### ss_hot

#### pad swept from 0.35 to 1.00 VDDQ, code 0

Lowest margin 115 mV at 0.599 V, in afeq.xpairn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.599 | 0.948 | 1.419 | 115 | afeq.xpairn |
| 0.758 | 0.951 | 1.418 | 118 | ncap.xtailn |
| 0.918 | 0.972 | 1.399 | 136 | ncap.xtailn |
| 1.079 | 1.077 | 1.296 | 221 | ncap.xtailn |
| 1.228 | 1.209 | 1.165 | 223 | afeq.xfbtail |
| 1.389 | 1.342 | 1.031 | 183 | ncap.xtailp |
| 1.548 | 1.410 | 0.961 | 127 | ncap.xtailp |
| 1.708 | 1.418 | 0.950 | 118 | ncap.xtailp |

#### pad swept from 0.35 to 1.00 VDDQ, code 7

Lowest margin 83 mV at 0.599 V, in ctle.xtailp.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.599 | 0.991 | 1.380 | 83 | ctle.xtailp |
| 0.758 | 1.037 | 1.335 | 140 | ctle.xtailp |
| 0.918 | 1.091 | 1.282 | 200 | ctle.xtailp |
| 1.079 | 1.145 | 1.228 | 225 | afeq.xfbtail |
| 1.228 | 1.195 | 1.178 | 223 | afeq.xfbtail |
| 1.389 | 1.249 | 1.125 | 228 | afeq.xfbtail |
| 1.548 | 1.303 | 1.071 | 216 | ncap.xtailp |
| 1.708 | 1.354 | 1.018 | 173 | ncap.xtailp |

#### vref swept from 0.55 to 0.85 VDDQ, code 0

Lowest margin 97 mV at 1.450 V, in ctle.xbufloadn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.941 | 1.379 | 0.993 | 148 | ctle.xbuftail |
| 1.010 | 1.334 | 1.038 | 189 | ncap.xtailp |
| 1.091 | 1.271 | 1.102 | 233 | afeq.xfbtail |
| 1.161 | 1.214 | 1.159 | 223 | afeq.xfbtail |
| 1.230 | 1.157 | 1.216 | 224 | afeq.xfbtail |
| 1.300 | 1.101 | 1.272 | 233 | afeq.xfbtail |
| 1.381 | 1.041 | 1.332 | 162 | ctle.xbufloadn |
| 1.450 | 0.998 | 1.375 | 97 | ctle.xbufloadn |

#### vref swept from 0.55 to 0.85 VDDQ, code 7

Lowest margin 97 mV at 1.450 V, in ctle.xbufloadn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.941 | 1.266 | 1.108 | 148 | ctle.xbuftail |
| 1.010 | 1.244 | 1.130 | 206 | ctle.xbuftail |
| 1.091 | 1.219 | 1.155 | 224 | afeq.xfbtail |
| 1.161 | 1.197 | 1.176 | 223 | afeq.xfbtail |
| 1.230 | 1.175 | 1.198 | 223 | afeq.xfbtail |
| 1.300 | 1.154 | 1.220 | 224 | afeq.xfbtail |
| 1.381 | 1.129 | 1.244 | 162 | ctle.xbufloadn |
| 1.450 | 1.108 | 1.266 | 97 | ctle.xbufloadn |

### tt

#### pad swept from 0.35 to 1.00 VDDQ, code 0

Lowest margin 139 mV at 0.630 V, in afeq.xpairn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.630 | 1.003 | 1.498 | 139 | afeq.xpairn |
| 0.800 | 1.005 | 1.498 | 157 | afeq.xpairn |
| 0.960 | 1.013 | 1.493 | 177 | ncap.xcrossp |
| 1.130 | 1.117 | 1.392 | 289 | ncap.xtailn |
| 1.300 | 1.291 | 1.218 | 305 | afeq.xfbtail |
| 1.470 | 1.454 | 1.054 | 238 | ncap.xtailp |
| 1.630 | 1.496 | 1.008 | 170 | ncap.xcrossn |
| 1.800 | 1.498 | 1.004 | 154 | afeq.xpairp |

#### pad swept from 0.35 to 1.00 VDDQ, code 7

Lowest margin 166 mV at 0.630 V, in ctle.xtailp.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.630 | 1.040 | 1.467 | 166 | ctle.xtailp |
| 0.800 | 1.091 | 1.417 | 229 | ctle.xtailp |
| 0.960 | 1.150 | 1.359 | 291 | ctle.xtailp |
| 1.130 | 1.209 | 1.300 | 306 | afeq.xfbtail |
| 1.300 | 1.267 | 1.242 | 303 | afeq.xfbtail |
| 1.470 | 1.325 | 1.185 | 311 | afeq.xfbtail |
| 1.630 | 1.382 | 1.127 | 298 | ncap.xtailp |
| 1.800 | 1.442 | 1.066 | 248 | ncap.xtailp |

#### vref swept from 0.55 to 0.85 VDDQ, code 0

Lowest margin 134 mV at 1.530 V, in ctle.xbufloadn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.990 | 1.481 | 1.025 | 196 | ctle.xbuftail |
| 1.070 | 1.435 | 1.073 | 254 | ncap.xtailp |
| 1.140 | 1.369 | 1.140 | 308 | ncap.xtailp |
| 1.220 | 1.292 | 1.217 | 305 | afeq.xfbtail |
| 1.300 | 1.217 | 1.292 | 305 | afeq.xfbtail |
| 1.380 | 1.142 | 1.367 | 277 | ctle.xbufloadn |
| 1.450 | 1.078 | 1.430 | 210 | ctle.xbufloadn |
| 1.530 | 1.030 | 1.477 | 134 | ctle.xbufloadn |

#### vref swept from 0.55 to 0.85 VDDQ, code 7

Lowest margin 134 mV at 1.530 V, in ctle.xbufloadn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.990 | 1.340 | 1.168 | 196 | ctle.xbuftail |
| 1.070 | 1.315 | 1.194 | 262 | ctle.xbuftail |
| 1.140 | 1.292 | 1.217 | 305 | afeq.xfbtail |
| 1.220 | 1.267 | 1.242 | 303 | afeq.xfbtail |
| 1.300 | 1.242 | 1.267 | 303 | afeq.xfbtail |
| 1.380 | 1.217 | 1.292 | 277 | ctle.xbufloadn |
| 1.450 | 1.195 | 1.314 | 210 | ctle.xbufloadn |
| 1.530 | 1.169 | 1.340 | 134 | ctle.xbufloadn |

### ff_cold

#### pad swept from 0.35 to 1.00 VDDQ, code 0

Lowest margin 141 mV at 0.661 V, in afeq.xpairn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.661 | 1.059 | 1.577 | 141 | afeq.xpairn |
| 0.832 | 1.059 | 1.577 | 150 | afeq.xpairn |
| 1.012 | 1.063 | 1.576 | 168 | ncap.xcrossp |
| 1.181 | 1.135 | 1.509 | 293 | ncap.xcrossp |
| 1.361 | 1.363 | 1.281 | 383 | afeq.xfbtail |
| 1.532 | 1.556 | 1.087 | 207 | ncap.xcrossn |
| 1.712 | 1.577 | 1.062 | 166 | ncap.xcrossn |
| 1.881 | 1.577 | 1.059 | 150 | afeq.xpairp |

#### pad swept from 0.35 to 1.00 VDDQ, code 7

Lowest margin 198 mV at 0.661 V, in ncap.xcrossp.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 0.661 | 1.081 | 1.561 | 198 | ncap.xcrossp |
| 0.832 | 1.127 | 1.516 | 279 | ncap.xcrossp |
| 1.012 | 1.206 | 1.438 | 402 | ncap.xtailn |
| 1.181 | 1.271 | 1.373 | 385 | afeq.xfbtail |
| 1.361 | 1.334 | 1.310 | 381 | afeq.xfbtail |
| 1.532 | 1.395 | 1.249 | 390 | afeq.xfbtail |
| 1.712 | 1.469 | 1.176 | 366 | ncap.xcrossn |
| 1.881 | 1.538 | 1.105 | 239 | ncap.xcrossn |

#### vref swept from 0.55 to 0.85 VDDQ, code 0

Lowest margin 167 mV at 1.599 V, in ctle.xbufloadn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 1.040 | 1.573 | 1.067 | 174 | ncap.xcrossn |
| 1.119 | 1.552 | 1.091 | 215 | ncap.xcrossn |
| 1.200 | 1.468 | 1.176 | 367 | ncap.xcrossn |
| 1.280 | 1.371 | 1.273 | 385 | afeq.xfbtail |
| 1.359 | 1.282 | 1.363 | 383 | afeq.xfbtail |
| 1.440 | 1.188 | 1.456 | 320 | ctle.xbufloadn |
| 1.520 | 1.100 | 1.543 | 231 | ncap.xcrossp |
| 1.599 | 1.070 | 1.572 | 167 | ctle.xbufloadn |

#### vref swept from 0.55 to 0.85 VDDQ, code 7

Lowest margin 167 mV at 1.599 V, in ctle.xbufloadn.

| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |
|---|---|---|---|---|
| 1.040 | 1.418 | 1.226 | 245 | ctle.xbuftail |
| 1.119 | 1.390 | 1.254 | 312 | ctle.xbuftail |
| 1.200 | 1.363 | 1.281 | 379 | ctle.xbuftail |
| 1.280 | 1.336 | 1.308 | 381 | afeq.xfbtail |
| 1.359 | 1.310 | 1.334 | 381 | afeq.xfbtail |
| 1.440 | 1.284 | 1.360 | 320 | ctle.xbufloadn |
| 1.520 | 1.257 | 1.387 | 243 | ctle.xbufloadn |
| 1.599 | 1.229 | 1.415 | 167 | ctle.xbufloadn |
