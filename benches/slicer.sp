Slicer offset before and after trim

* Common mode at the lane's Vref, the middle of the POD levels of a 34 ohm driver into 48 ohm
.param vcm = {0.7073 * vdd}

* supply
vvdd vdd 0 {vdd}

* clock through 100 ohm and two inverters, as the strobe tree ends
vclock clock_source 0 pulse(0 {vdd} 0.1n 60p 60p 0.44n 1n)
rclock clock_source clock_drive 100
xclockn1 clock_mid clock_drive 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockp1 clock_mid clock_drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockn2 clk clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockp2 clk clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* inputs through the input switch's resistance
* Four cycles a test: a forced zero 50 mV below the test level, the test level, a forced one
* 50 mV above it, the test level. The control block rewrites the pattern, so these levels
* only start it.
vbase base 0 {vcm}
vpattern inp_source base pwl(0 -0.05 0.55n -0.05 0.65n 0 1.55n 0 1.65n 0.05 2.55n 0.05 2.65n 0 3.6n 0)
rinp inp_source inp 100
vinn inn_source 0 {vcm}
rinn inn_source inn 100

* trim lines, code 32 to start
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k
vtrim4 trim4_source 0 0
rtrim4 trim4_source trim4 1k
vtrim5 trim5_source 0 {vdd}
rtrim5 trim5_source trim5 1k

* slicer, loaded by the deserializer's first gates and their wires
xslicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 rx_slicer
xloadqn q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xloadqp q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xloadqbn qb_load qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xloadqbp qb_load qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwire_q q 0 5f
cwire_qb qb 0 5f

.control
* read the supply from the circuit
op
let supply_op = v(vdd)
setplot const
let supply = op1.supply_op
destroy all

* pattern as a vector of time and level pairs
let wave = vector(16)
let wave[0] = 0
let wave[1] = -0.05
let wave[2] = 0.55e-9
let wave[3] = -0.05
let wave[4] = 0.65e-9
let wave[6] = 1.55e-9
let wave[8] = 1.65e-9
let wave[9] = 0.05
let wave[10] = 2.55e-9
let wave[11] = 0.05
let wave[12] = 2.65e-9
let wave[14] = 3.6e-9

* untrimmed offset: bisect the threshold after a zero and after a one over +-80 mV
let low0 = -0.08
let high0 = 0.08
let low1 = -0.08
let high1 = 0.08
let step = 0
while step lt 12
  let wave[5] = (low0 + high0) / 2
  let wave[7] = wave[5]
  let wave[1] = wave[5] - 0.05
  let wave[3] = wave[1]
  let wave[13] = (low1 + high1) / 2
  let wave[15] = wave[13]
  let wave[9] = wave[13] + 0.05
  let wave[11] = wave[9]
  alter @vpattern[pwl] = wave
  tran 10p 3.6n
  meas tran decision0 find v(q) at=1.55n
  meas tran decision1 find v(q) at=3.55n
  setplot const
  let one0 = tran1.decision0 gt supply / 2
  let one1 = tran1.decision1 gt supply / 2
  destroy all
  if one0
    let high0 = wave[5]
  else
    let low0 = wave[5]
  end
  if one1
    let high1 = wave[13]
  else
    let low1 = wave[13]
  end
  let step = step + 1
end
let untrimmed = 1000 * (low0 + high0 + low1 + high1) / 4

* trim by successive approximation with both inputs at vcm, as the logic trims
* A code whose two test cycles disagree holds zero in its hysteresis band, and ends the search.
let wave[1] = -0.05
let wave[3] = -0.05
let wave[5] = 0
let wave[7] = 0
let wave[9] = 0.05
let wave[11] = 0.05
let wave[13] = 0
let wave[15] = 0
alter @vpattern[pwl] = wave
let code = 0
let weight = 32
while weight ge 1
  let trial = code + weight
  let rest = trial
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vtrim0 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vtrim1 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vtrim2 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vtrim3 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vtrim4 dc = level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vtrim5 dc = level
  tran 10p 3.6n
  meas tran decision0 find v(q) at=1.55n
  meas tran decision1 find v(q) at=3.55n
  setplot const
  let one0 = tran1.decision0 gt supply / 2
  let one1 = tran1.decision1 gt supply / 2
  destroy all
  if one0 ne one1
    let code = trial
    let weight = 0
  else
    if one0
      let code = trial
    end
  end
  let weight = floor(weight / 2)
end

* set the code found
let rest = code
let level = (rest - 2 * floor(rest / 2)) * supply
alter vtrim0 dc = level
let rest = floor(rest / 2)
let level = (rest - 2 * floor(rest / 2)) * supply
alter vtrim1 dc = level
let rest = floor(rest / 2)
let level = (rest - 2 * floor(rest / 2)) * supply
alter vtrim2 dc = level
let rest = floor(rest / 2)
let level = (rest - 2 * floor(rest / 2)) * supply
alter vtrim3 dc = level
let rest = floor(rest / 2)
let level = (rest - 2 * floor(rest / 2)) * supply
alter vtrim4 dc = level
let rest = floor(rest / 2)
let level = (rest - 2 * floor(rest / 2)) * supply
alter vtrim5 dc = level

* trimmed offset, bisected as before
let low0 = -0.08
let high0 = 0.08
let low1 = -0.08
let high1 = 0.08
let step = 0
while step lt 12
  let wave[5] = (low0 + high0) / 2
  let wave[7] = wave[5]
  let wave[1] = wave[5] - 0.05
  let wave[3] = wave[1]
  let wave[13] = (low1 + high1) / 2
  let wave[15] = wave[13]
  let wave[9] = wave[13] + 0.05
  let wave[11] = wave[9]
  alter @vpattern[pwl] = wave
  tran 10p 3.6n
  meas tran decision0 find v(q) at=1.55n
  meas tran decision1 find v(q) at=3.55n
  setplot const
  let one0 = tran1.decision0 gt supply / 2
  let one1 = tran1.decision1 gt supply / 2
  destroy all
  if one0
    let high0 = wave[5]
  else
    let low0 = wave[5]
  end
  if one1
    let high1 = wave[13]
  else
    let low1 = wave[13]
  end
  let step = step + 1
end
let trimmed = 1000 * (low0 + high0 + low1 + high1) / 4

* read the code back from the trim lines
op
let code_read = (v(trim0) gt supply / 2) + 2 * (v(trim1) gt supply / 2) + 4 * (v(trim2) gt supply / 2)
let code_read = code_read + 8 * (v(trim3) gt supply / 2) + 16 * (v(trim4) gt supply / 2) + 32 * (v(trim5) gt supply / 2)
setplot const
let code_read = op1.code_read
let valid = 1
if code_read ne code
  echo "slicer: trim code read back differs from the code searched"
  let valid = 0
end

* An offset at the edge of the search range was not found, so no figure is printed
if abs(untrimmed) gt 79
  echo "slicer: untrimmed offset outside the search range"
  let valid = 0
end
if abs(trimmed) gt 79
  echo "slicer: trimmed offset outside the search range"
  let valid = 0
end
if valid
  let trimmed = abs(trimmed)
  echo "trim_code = $&code_read"
  echo "offset_untrimmed_mv = $&untrimmed"
  echo "offset_trimmed_mv = $&trimmed"
end
quit
.endc

.end
