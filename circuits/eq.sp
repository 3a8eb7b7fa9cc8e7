.subckt eq in vref outp outn b0 b1 b2 lfeq_en vdd vss
xctle in vref midp midn bias b0 b1 b2 vdd vss ctle
xafeq midp midn outp outn bias lfeq_en vdd vss afeq
xncap outp outn bias vss ncap
.ends eq
