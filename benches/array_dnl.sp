* robrail array_dnl: DNL of T at the multiples of 16, the array alone
*------------------------------------------------------------------------------
* Ideal sources drive the bit inputs: each 400 ns slot resets (RST high, every
* bit low, so every bottom plate is at VSS), releases T at 100 ns, applies
* code 16 k (k = slot number) at 150 ns and reads T at 380 ns.  The ideal step
* is the array's own, (T(240) - T(0))/15, so the figure judges the ratios of
* the MSB units as drawn; a unit on a wrong bit line moves it by 16 LSB.
*------------------------------------------------------------------------------
xdut T X RST B0 B1 B2 B3 B4 B5 B6 B7 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 VREF VDD VSS array

vvdd  VDD  0 {vdd}
vvref VREF 0 {vdd}
vvss  VSS  0 0
vrst  RST  0 pulse({vdd} 0 100n 2n 2n 296n 400n)
* en: the code's window in each slot; k4..k7: the bits of the slot number
ven en 0 pulse(0 1 150n 2n 2n 236n 400n)
vk4 k4 0 pulse(0 1 398n 1n 1n 399n 800n)
vk5 k5 0 pulse(0 1 798n 1n 1n 799n 1600n)
vk6 k6 0 pulse(0 1 1598n 1n 1n 1599n 3200n)
vk7 k7 0 pulse(0 1 3198n 1n 1n 3199n 6400n)
bb4  B4  0 v = {vdd} * v(k4) * v(en)
bb5  B5  0 v = {vdd} * v(k5) * v(en)
bb6  B6  0 v = {vdd} * v(k6) * v(en)
bb7  B7  0 v = {vdd} * v(k7) * v(en)
bbb4 BB4 0 v = {vdd} * (1 - v(k4) * v(en))
bbb5 BB5 0 v = {vdd} * (1 - v(k5) * v(en))
bbb6 BB6 0 v = {vdd} * (1 - v(k6) * v(en))
bbb7 BB7 0 v = {vdd} * (1 - v(k7) * v(en))
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vbb0 BB0 0 {vdd}
vbb1 BB1 0 {vdd}
vbb2 BB2 0 {vdd}
vbb3 BB3 0 {vdd}

.control
set num_threads=1
save v(t)
tran 0.5n 6.4u
let level = vector(16)
let k = 0
while k < 16
  let at = k * 400e-9 + 380e-9
  meas tran tk find v(t) at=$&at
  let level[k] = tk
  let k = k + 1
end
let step = (level[15] - level[0]) / 15
let worst = 0
let k = 1
while k < 16
  let dnl = 16 * ((level[k] - level[k - 1]) / step - 1)
  let code = 16 * k
  echo "dnl_$&code = $&dnl"
  if abs(dnl) > abs(worst)
    let worst = dnl
  end
  let k = k + 1
end
let lsb_mv = 1000 * step / 16
echo "lsb_mv = $&lsb_mv"
echo "dnl_lsb = $&worst"
.endc
.end
