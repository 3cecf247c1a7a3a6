* Trim DAC span, DNL and INL

.include spice/tdac.spice

.param vsum=0.6

* supply and trim range current from the periphery
Vdd vdda 0 {vdd}
Iref vdda iref 100n
Rref iref 0 10G

* comparator summing node held at its rest level at typical
Vsum out 0 {vsum}

* configuration bits through 1 kOhm
Vb0 level0 0 0
Vb1 level1 0 0
Vb2 level2 0 0
Vb3 level3 0 0
Vb4 level4 0 0
Rb0 level0 b0 1k
Rb1 level1 b1 1k
Rb2 level2 b2 1k
Rb3 level3 b3 1k
Rb4 level4 b4 1k

* range setting 1, the nominal, through 1 kOhm
Vrange0 range_level0 0 {vdd}
Vrange1 range_level1 0 0
Rrange0 range_level0 range0 1k
Rrange1 range_level1 range1 1k

Xdac out iref b0 b1 b2 b3 b4 range0 range1 0 tdac

.control
set num_threads=1
setplot const
let sink = vector(32)
let code = 0
let high = 0
op
let const.high = v(vdda)
while code < 32
  let rest = code
  let bit0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit3 = rest - 2 * floor(rest / 2)
  let bit4 = floor(rest / 2)
  let level = bit0 * high
  alter vb0 dc = $&level
  let level = bit1 * high
  alter vb1 dc = $&level
  let level = bit2 * high
  alter vb2 dc = $&level
  let level = bit3 * high
  alter vb3 dc = $&level
  let level = bit4 * high
  alter vb4 dc = $&level
  op
  let const.sink[const.code] = -i(vsum)
  let const.code = const.code + 1
end
setplot const

* hand the 32 currents to the linearity script
set wr_singlescale
set wr_vecnames
let code_index = vector(32)
setscale code_index
wrdata dac.txt sink
.endc
.end
