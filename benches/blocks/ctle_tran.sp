ctle_tran: PAM4 through channel, termination and CTLE into eight slicers
* ============================================================================
* ctle_tran.sp    PAM4 through channel and CTLE into the slicers
* ============================================================================

.include spice/rx_pad.sp
.include spice/channel.sp

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* supplies and bias
Vdd      vdd    0  {vdd}
Vddctle  vddc   0  {vdd}
Vvref    vref_s 0  1.2
Rvref    vref_s vref 1k
Xbias    vref vcm_in vcm_ref ibias idac idac idac idac idac idac idac idac vdd 0 rx_bias
* DAC bias pins into one diode bank, DAC outputs on vcm_ref
Xdacs    idac idac 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=8 m=8
Rdac     vcm_ref dacnode 62.5
Cdac     dacnode 0 3.2p

* slicer clocks: bench phases behind 50 ohm into the real buffers, timed so
* that the slicers sample near the eye centre and kick back there
Vclk0    clk0_s 0  pulse(0 {vdd} 150p 50p 50p 450p 1n)
Rclk0    clk0_s clk0 50
Vclk180  clk180_s 0 pulse(0 {vdd} 650p 50p 50p 450p 1n)
Rclk180  clk180_s clk180 50
Xcbuf0   clk0 clks0 vdd 0 rx_clkbuf
Xcbuf1   clk180 clks1 vdd 0 rx_clkbuf
Cwclk0   clks0 0 20f
Cwclk1   clks1 0 20f

* PAM4 PRBS7 at 2 GBd, 80 ps edges, 1.6 V open circuit differential behind 50 ohm a side.
* The pattern starts from zero: the transient's initial point takes the source's
* value at t = 0, and the 20 us coupling time constant would hold any offset.
Vsym     vsym   0  dc 0 ac 1 pwl(
+ 0p 0.000000 80p 0.333333 500p 0.333333 580p -1.000000 1000p -1.000000 1080p -1.000000
+ 1500p -1.000000 1580p -0.333333 2000p -0.333333 2080p -1.000000 2500p -1.000000 2580p -1.000000
+ 3000p -1.000000 3080p -0.333333 3500p -0.333333 3580p 0.333333 4000p 0.333333 4080p -1.000000
+ 4500p -1.000000 4580p -0.333333 5000p -0.333333 5080p -0.333333 5500p -0.333333 5580p -1.000000
+ 6000p -1.000000 6080p -0.333333 6500p -0.333333 6580p 1.000000 7000p 1.000000 7080p 0.333333
+ 7500p 0.333333 7580p -0.333333 8000p -0.333333 8080p -1.000000 8500p -1.000000 8580p -0.333333
+ 9000p -0.333333 9080p -0.333333 9500p -0.333333 9580p 0.333333 10000p 0.333333 10080p -0.333333
+ 10500p -0.333333 10580p 1.000000 11000p 1.000000 11080p -0.333333 11500p -0.333333
+ 11580p -0.333333 12000p -0.333333 12080p -1.000000 12500p -1.000000 12580p 1.000000
+ 13000p 1.000000 13080p 1.000000 13500p 1.000000 13580p 0.333333 14000p 0.333333 14080p 0.333333
+ 14500p 0.333333 14580p -1.000000 15000p -1.000000 15080p -0.333333 15500p -0.333333
+ 15580p 1.000000 16000p 1.000000 16080p -1.000000 16500p -1.000000 16580p -0.333333
+ 17000p -0.333333 17080p -1.000000 17500p -1.000000 17580p 0.333333 18000p 0.333333
+ 18080p -0.333333 18500p -0.333333 18580p 0.333333 19000p 0.333333 19080p 1.000000 19500p 1.000000
+ 19580p -0.333333 20000p -0.333333 20080p -0.333333 20500p -0.333333 20580p 0.333333
+ 21000p 0.333333 21080p 1.000000 21500p 1.000000 21580p 1.000000 22000p 1.000000 22080p -0.333333
+ 22500p -0.333333 22580p 0.333333 23000p 0.333333 23080p -1.000000 23500p -1.000000
+ 23580p 1.000000 24000p 1.000000 24080p -0.333333 24500p -0.333333 24580p -1.000000
+ 25000p -1.000000 25080p 0.333333 25500p 0.333333 25580p 1.000000 26000p 1.000000 26080p 0.333333
+ 26500p 0.333333 26580p 1.000000 27000p 1.000000 27080p 0.333333 27500p 0.333333 27580p -0.333333
+ 28000p -0.333333 28080p 0.333333 28500p 0.333333 28580p -0.333333 29000p -0.333333
+ 29080p -0.333333 29500p -0.333333 29580p -0.333333 30000p -0.333333 30080p -0.333333
+ 30500p -0.333333 30580p 1.000000 31000p 1.000000 31080p 1.000000 31500p 1.000000 31580p 1.000000
+ 32000p 1.000000 32080p -1.000000 32500p -1.000000 32580p -1.000000 33000p -1.000000
+ 33080p -1.000000 33500p -1.000000 33580p 0.333333 34000p 0.333333 34080p -1.000000
+ 34500p -1.000000 34580p -1.000000 35000p -1.000000 35080p 1.000000 35500p 1.000000
+ 35580p -1.000000 36000p -1.000000 36080p -1.000000 36500p -1.000000 36580p 0.333333
+ 37000p 0.333333 37080p 0.333333 37500p 0.333333 37580p -1.000000 38000p -1.000000 38080p 1.000000
+ 38500p 1.000000 38580p 1.000000 39000p 1.000000 39080p -1.000000 39500p -1.000000 39580p 0.333333
+ 40000p 0.333333 40080p -1.000000 40500p -1.000000 40580p 0.333333 41000p 0.333333 41080p 1.000000
+ 41500p 1.000000 41580p -1.000000 42000p -1.000000 42080p 1.000000 42500p 1.000000 42580p 0.333333
+ 43000p 0.333333 43080p 0.333333 43500p 0.333333 43580p 0.333333 44000p 0.333333 44080p -0.333333
+ 44500p -0.333333 44580p 1.000000 45000p 1.000000 45080p 1.000000 45500p 1.000000 45580p -0.333333
+ 46000p -0.333333 46080p -1.000000 46500p -1.000000 46580p -1.000000 47000p -1.000000
+ 47080p 1.000000 47500p 1.000000 47580p 0.333333 48000p 0.333333 48080p -1.000000 48500p -1.000000
+ 48580p 0.333333 49000p 0.333333 49080p -0.333333 49500p -0.333333 49580p -1.000000
+ 50000p -1.000000 50080p 1.000000 50500p 1.000000 50580p -0.333333 51000p -0.333333
+ 51080p 0.333333 51500p 0.333333 51580p 0.333333 52000p 0.333333 52080p 1.000000 52500p 1.000000
+ 52580p -0.333333 53000p -0.333333 53080p 1.000000 53500p 1.000000 53580p 0.333333 54000p 0.333333
+ 54080p 1.000000 54500p 1.000000 54580p -1.000000 55000p -1.000000 55080p -0.333333
+ 55500p -0.333333 55580p 0.333333 56000p 0.333333 56080p 0.333333 56500p 0.333333 56580p -0.333333
+ 57000p -0.333333 57080p -0.333333 57500p -0.333333 57580p 1.000000 58000p 1.000000
+ 58080p -0.333333 58500p -0.333333 58580p 1.000000 59000p 1.000000 59080p -1.000000
+ 59500p -1.000000 59580p 1.000000 60000p 1.000000 60080p -1.000000 60500p -1.000000
+ 60580p 0.333333 61000p 0.333333 61080p 0.333333 61500p 0.333333 61580p 0.333333 62000p 0.333333
+ 62080p 1.000000 62500p 1.000000 62580p 1.000000 63000p 1.000000 63080p 1.000000 63500p 1.000000
+ 63580p 0.333333 64000p 0.333333 64080p -1.000000 64500p -1.000000 64580p -1.000000
+ 65000p -1.000000 65080p -0.333333 65500p -0.333333 65580p -1.000000 66000p -1.000000
+ 66080p -1.000000 66500p -1.000000 66580p -0.333333 67000p -0.333333 67080p 0.333333
+ 67500p 0.333333 67580p -1.000000 68000p -1.000000 68080p -0.333333 68500p -0.333333
+ 68580p -0.333333 69000p -0.333333 69080p -1.000000 69500p -1.000000 69580p -0.333333
+ 70000p -0.333333 70080p 1.000000 70500p 1.000000 70580p 0.333333 71000p 0.333333 71080p -0.333333
+ 71500p -0.333333 71580p -1.000000 72000p -1.000000 72080p -0.333333 72500p -0.333333
+ 72580p -0.333333 73000p -0.333333 73080p 0.333333 73500p 0.333333 73580p -0.333333
+ 74000p -0.333333 74080p 1.000000 74500p 1.000000 74580p -0.333333 75000p -0.333333
+ 75080p -0.333333 75500p -0.333333 75580p -1.000000 76000p -1.000000 76080p 1.000000
+ 76500p 1.000000 76580p 1.000000 77000p 1.000000 77080p 0.333333 77500p 0.333333 77580p 0.333333
+ 78000p 0.333333 78080p -1.000000 78500p -1.000000 78580p -0.333333 79000p -0.333333
+ 79080p 1.000000 79500p 1.000000 79580p -1.000000 80000p -1.000000 80080p -0.333333
+ 80500p -0.333333 80580p -1.000000 )
Etxp     txp0   0  vsym 0  0.4
Etxn     txn0   0  vsym 0 -0.4
Rtxp     txp0   txp  50
Rtxn     txn0   txn  50

* channel and board coupling
Xchan    txp txn chp chn channel
Ccp      chp    inp  100n
Ccn      chn    inn  100n

* termination and CTLE
Vb3      boost3 0  0
Vb2      boost2 0  0
Vb1      boost1 0  0
Vb0      boost0 0  0
Xterm    inp inn vcm_in vdd 0 rx_term
Xpadp    inp 0 rx_pad
Xpadn    inn 0 rx_pad
Xdut     inp inn outp outn boost3 boost2 boost1 boost0 0 ibias vddc 0 rx_ctle
Cwslp    outp 0 40f
Cwsln    outn 0 40f

* eight slicers, slicer j = 4 phase + k, references at vcm_ref as in the
* lane's code search
Xslc0    outp outn vcm_ref vcm_ref clks0 q0 qb0 vdd 0 rx_slicer
Xslc1    outp outn vcm_ref vcm_ref clks0 q1 qb1 vdd 0 rx_slicer
Xslc2    outp outn vcm_ref vcm_ref clks0 q2 qb2 vdd 0 rx_slicer
Xslc3    outp outn vcm_ref vcm_ref clks0 q3 qb3 vdd 0 rx_slicer
Xslc4    outp outn vcm_ref vcm_ref clks1 q4 qb4 vdd 0 rx_slicer
Xslc5    outp outn vcm_ref vcm_ref clks1 q5 qb5 vdd 0 rx_slicer
Xslc6    outp outn vcm_ref vcm_ref clks1 q6 qb6 vdd 0 rx_slicer
Xslc7    outp outn vcm_ref vcm_ref clks1 q7 qb7 vdd 0 rx_slicer

.options klu
.control
set num_threads=1
* Bypass skips the static bias and clock buffer devices.
option bypass=1

* channel loss into the termination, against a matched 100 ohm load
ac lin 1 10meg 10meg
let lossdc = db((v(chp) - v(chn)) / 0.4)
echo "channel_loss_10m_db = $&lossdc"
ac lin 1 1g 1g
let loss1g = db((v(chp) - v(chn)) / 0.4)
echo "channel_loss_1g_db = $&loss1g"

op
let vsup = v(vdd)
set vsup = "$&vsup"
let power = -i(Vddctle) * vsup * 1000
echo "ctle_power_mw = $&power"

* Codes 0 to 15 run with the slicer clocks held low, as the lane's own code
* search does. Run 16 repeats the best code with the slicers clocked, so its
* eye and levels carry the kickback.
alter @vclk0[pulse] = [ 0 0 150p 50p 50p 450p 1n ]
alter @vclk180[pulse] = [ 0 0 650p 50p 50p 450p 1n ]
set bestcode = -1
set besteye = -1e3

* eye and levels per run: sampling delay from 1.5 ns to 3 ns, 50 ps steps, then 10 ps
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $code = 16
    set select = $bestcode
    alter @vclk0[pulse] = [ 0 $vsup 150p 50p 50p 450p 1n ]
    alter @vclk180[pulse] = [ 0 $vsup 650p 50p 50p 450p 1n ]
    * Gear integration: the trapezoidal rule rings on the CTLE outputs
    * under slicer kickback.
    option method=gear maxord=2
  else
    set select = $code
  end
  let b0 = ($select - 2 * floor($select / 2)) * $vsup
  let b1 = (floor($select / 2) - 2 * floor($select / 4)) * $vsup
  let b2 = (floor($select / 4) - 2 * floor($select / 8)) * $vsup
  let b3 = floor($select / 8) * $vsup
  alter Vb0 dc = $&b0
  alter Vb1 dc = $&b1
  alter Vb2 dc = $&b2
  alter Vb3 dc = $&b3
  tran 10p 80n 0 10p
  linearize v(outp) v(outn)
  let y = v(outp) - v(outn)
  compose symbols values 2 0 0 1 0 0 1 2 0 1 1 0 1 3 2 1 0 1 1 2 1 3 1 1 0 3 3 2 2 0 1 3 0 1 0 2 1 2 3 1 1 2 3 3 1 2 0 3 1 0 2 3 2 3 2 1 2 1 1 1 1 3 3 3 0 0 0 2 0 0 3 0 0 2 2 0 3 3 0 2 0 2 3 0 3 2 2 2 1 3 3 1 0 0 3 2 0 2 1 0 3 1 2 2 3 1 3 2 3 0 1 2 2 1 1 3 1 3 0 3 0 2 2 2 3 3 3
  let eyebest = -1e3
  let delaybest = 150
  let step = 5
  let first = 150
  let last = 300
  while step > 0
    let delay = first
    while delay <= last
      let lo = vector(4) * 0 + 1e3
      let hi = vector(4) * 0 - 1e3
      let n = 20
      while n < 150
        let s = symbols[n - 127 * floor(n / 127)]
        let sample = y[50 * n + delay]
        if sample < lo[s]
          let lo[s] = sample
        end
        if sample > hi[s]
          let hi[s] = sample
        end
        let n = n + 1
      end
      let eye = lo[1] - hi[0]
      if lo[2] - hi[1] < eye
        let eye = lo[2] - hi[1]
      end
      if lo[3] - hi[2] < eye
        let eye = lo[3] - hi[2]
      end
      if eye > eyebest
        let eyebest = eye
        let delaybest = delay
      end
      let delay = delay + step
    end
    let first = delaybest - 4
    let last = delaybest + 4
    let step = step - 4
  end

  * mean levels at the best delay
  let total = vector(4) * 0
  let count = vector(4) * 0
  let n = 20
  while n < 150
    let s = symbols[n - 127 * floor(n / 127)]
    let total[s] = total[s] + y[50 * n + delaybest]
    let count[s] = count[s] + 1
    let n = n + 1
  end
  let level = 1000 * total / count
  let outer = (level[3] - level[0]) / 2
  let eyemv = eyebest * 1000
  let phase = delaybest * 10
  if $code < 16
    echo "eye_mv_c$code = $&eyemv"
    echo "outer_level_mv_c$code = $&outer"
    if eyebest > $besteye
      set besteye = "$&eyebest"
      set bestcode = $code
    end
  else
    echo "best_code = $bestcode"
    echo "best_delay_ps = $&phase"
    echo "eye_min_mv = $&eyemv"
    let value = level[0]
    echo "level0_mv = $&value"
    let value = level[1]
    echo "level1_mv = $&value"
    let value = level[2]
    echo "level2_mv = $&value"
    let value = level[3]
    echo "level3_mv = $&value"
    echo "outer_level_mv = $&outer"
  end
  destroy all
end
.endc
.end
