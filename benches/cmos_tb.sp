* cml2cmos, word_div and demux18 at 2 Gb/s PRBS7

* SUPPLIES
* Every block has its own sources so its power can be read alone. The supplies ramp up in
* 0.3 ns and the transient starts from zero (uic), as the lane does, because an operating
* point of the converters' emitter followers is not found at every crossed corner.
Vcc vcc 0 pwl(0 0 0.3n {vdd})
Vccd vccd 0 pwl(0 0 0.3n {vdd})
Vccc vccc 0 pwl(0 0 0.3n {vdd})
Vdd vddb 0 pwl(0 0 0.3n {vdd_cmos})
Vddd vddd 0 pwl(0 0 0.3n {vdd_cmos})
Vddc vddc 0 pwl(0 0 0.3n {vdd_cmos})
Vddw vddw 0 pwl(0 0 0.3n {vdd_cmos})
Vddm vddm 0 pwl(0 0 0.3n {vdd_cmos})
Vddl vddl 0 pwl(0 0 0.3n {vdd_cmos})

* BIAS LINES
* 100 uA into one diode-connected unit tail for each line
Ibn vcc vbn 100u
XMbn vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
Ibnc vcc vbnc 100u
XMbnc vbnc vbnc 0 0 sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u

* DATA AT L1
.param tdat=0
* PRBS7 at 2 Gb/s, 25 ps edges, behind 500 ohm standing in for the CML load
* resistor of the last 1:2 stage. Bits change 30 ps after the rising CML clock.
Vdp dsp vcc PWL(
+ 0p 0 3730p 0 3755p -0.3 6730p -0.3 6755p 0 7230p 0 7255p -0.3 9730p -0.3
+ 9755p 0 10730p 0 10755p -0.3 12730p -0.3 12755p 0 13230p 0 13255p -0.3 13730p -0.3
+ 13755p 0 14230p 0 14255p -0.3 15730p -0.3 15755p 0 17730p 0 17755p -0.3 18730p -0.3
+ 18755p 0 19230p 0 19255p -0.3 20730p -0.3 20755p 0 21230p 0 21255p -0.3 21730p -0.3
+ 21755p 0 22730p 0 22755p -0.3 23730p -0.3 23755p 0 25230p 0 25255p -0.3 25730p -0.3
+ 25755p 0 26230p 0 26255p -0.3 26730p -0.3 26755p 0 27230p 0 27255p -0.3 28230p -0.3
+ 28255p 0 30730p 0 30755p -0.3 31230p -0.3 31255p 0 31730p 0 31755p -0.3 33730p -0.3
+ 33755p 0 35230p 0 35255p -0.3 36730p -0.3 36755p 0 37230p 0 37255p -0.3 38230p -0.3
+ 38255p 0 38730p 0 38755p -0.3 39730p -0.3 39755p 0 40730p 0 40755p -0.3 41230p -0.3
+ 41255p 0 42230p 0 42255p -0.3 42730p -0.3 42755p 0 43230p 0 43255p -0.3 43730p -0.3
+ 43755p 0 44730p 0 44755p -0.3 45230p -0.3 45255p 0 47230p 0 47255p -0.3 47730p -0.3
+ 47755p 0 48730p 0 48755p -0.3 50230p -0.3 50255p 0 51230p 0 51255p -0.3 51730p -0.3
+ 51755p 0 52230p 0 52255p -0.3 53230p -0.3 53255p 0 53730p 0 53755p -0.3 54230p -0.3
+ 54255p 0 55730p 0 55755p -0.3 56230p -0.3 56255p 0 57730p 0 57755p -0.3 58730p -0.3
+ 58755p 0 59730p 0 59755p -0.3 60730p -0.3 60755p 0 61230p 0 61255p -0.3 61730p -0.3
+ 61755p 0 62230p 0 62255p -0.3 62730p -0.3 62755p 0 63230p 0 63255p -0.3 63730p -0.3
+ 63755p 0 67230p 0 67255p -0.3 70230p -0.3 70255p 0 70730p 0 70755p -0.3 73230p -0.3
+ 73255p 0 74230p 0 74255p -0.3 76230p -0.3 76255p 0 76730p 0 76755p -0.3 77230p -0.3
+ 77255p 0 77730p 0 77755p -0.3 79230p -0.3 79255p 0 81230p 0 81255p -0.3 82230p -0.3
+ 82255p 0 82730p 0 82755p -0.3 84230p -0.3 84255p 0 84730p 0 84755p -0.3 85230p -0.3
+ 85255p 0 86230p 0 86255p -0.3 87230p -0.3 87255p 0 88730p 0 88755p -0.3 89230p -0.3
+ 89255p 0 89730p 0 89755p -0.3 90230p -0.3 90255p 0 90730p 0 90755p -0.3 91730p -0.3
+ 91755p 0 94230p 0 94255p -0.3 94730p -0.3 94755p 0 95230p 0 95255p -0.3 97230p -0.3
+ 97255p 0 98730p 0 98755p -0.3 100230p -0.3 100255p 0 100730p 0 100755p -0.3 101730p -0.3
+ 101755p 0 102230p 0 102255p -0.3 103230p -0.3 103255p 0 104230p 0 104255p -0.3 104730p -0.3
+ 104755p 0 105730p 0 105755p -0.3 106230p -0.3 106255p 0 106730p 0 106755p -0.3 107230p -0.3
+ 107255p 0 108230p 0 108255p -0.3 108730p -0.3 108755p 0 110730p 0 110755p -0.3 111230p -0.3
+ 111255p 0 112230p 0 112255p -0.3 113730p -0.3 113755p 0 114730p 0 114755p -0.3 115230p -0.3
+ 115255p 0 115730p 0 115755p -0.3 116730p -0.3 116755p 0 117230p 0 117255p -0.3 117730p -0.3
+ 117755p 0 119230p 0 119255p -0.3 119730p -0.3 119755p 0 121230p 0 121255p -0.3 122230p -0.3
+ 122255p 0 123230p 0 123255p -0.3 124230p -0.3 124255p 0 124730p 0 124755p -0.3 125230p -0.3
+ 125255p 0 125730p 0 125755p -0.3 126230p -0.3 126255p 0 126730p 0 126755p -0.3 127230p -0.3
+ 127255p 0 130730p 0 130755p -0.3 133730p -0.3 133755p 0 134230p 0 134255p -0.3 136730p -0.3
+ 136755p 0 137730p 0 137755p -0.3 139730p -0.3 139755p 0 140230p 0 140255p -0.3 140730p -0.3
+ 140755p 0 141230p 0 141255p -0.3 142730p -0.3 142755p 0 144730p 0 144755p -0.3 145730p -0.3
+ 145755p 0 146230p 0 146255p -0.3 147730p -0.3 147755p 0 148230p 0 148255p -0.3 148730p -0.3
+ 148755p 0 149730p 0 149755p -0.3 150730p -0.3 150755p 0 152230p 0 152255p -0.3 152730p -0.3
+ 152755p 0 153230p 0 153255p -0.3 153730p -0.3 153755p 0 154230p 0 154255p -0.3 155230p -0.3
+ 155255p 0 157730p 0 157755p -0.3 158230p -0.3 158255p 0 158730p 0 158755p -0.3 ) td={tdat} AC 1
Vdn dsn vcc PWL(
+ 0p -0.3 3730p -0.3 3755p 0 6730p 0 6755p -0.3 7230p -0.3 7255p 0 9730p 0
+ 9755p -0.3 10730p -0.3 10755p 0 12730p 0 12755p -0.3 13230p -0.3 13255p 0 13730p 0
+ 13755p -0.3 14230p -0.3 14255p 0 15730p 0 15755p -0.3 17730p -0.3 17755p 0 18730p 0
+ 18755p -0.3 19230p -0.3 19255p 0 20730p 0 20755p -0.3 21230p -0.3 21255p 0 21730p 0
+ 21755p -0.3 22730p -0.3 22755p 0 23730p 0 23755p -0.3 25230p -0.3 25255p 0 25730p 0
+ 25755p -0.3 26230p -0.3 26255p 0 26730p 0 26755p -0.3 27230p -0.3 27255p 0 28230p 0
+ 28255p -0.3 30730p -0.3 30755p 0 31230p 0 31255p -0.3 31730p -0.3 31755p 0 33730p 0
+ 33755p -0.3 35230p -0.3 35255p 0 36730p 0 36755p -0.3 37230p -0.3 37255p 0 38230p 0
+ 38255p -0.3 38730p -0.3 38755p 0 39730p 0 39755p -0.3 40730p -0.3 40755p 0 41230p 0
+ 41255p -0.3 42230p -0.3 42255p 0 42730p 0 42755p -0.3 43230p -0.3 43255p 0 43730p 0
+ 43755p -0.3 44730p -0.3 44755p 0 45230p 0 45255p -0.3 47230p -0.3 47255p 0 47730p 0
+ 47755p -0.3 48730p -0.3 48755p 0 50230p 0 50255p -0.3 51230p -0.3 51255p 0 51730p 0
+ 51755p -0.3 52230p -0.3 52255p 0 53230p 0 53255p -0.3 53730p -0.3 53755p 0 54230p 0
+ 54255p -0.3 55730p -0.3 55755p 0 56230p 0 56255p -0.3 57730p -0.3 57755p 0 58730p 0
+ 58755p -0.3 59730p -0.3 59755p 0 60730p 0 60755p -0.3 61230p -0.3 61255p 0 61730p 0
+ 61755p -0.3 62230p -0.3 62255p 0 62730p 0 62755p -0.3 63230p -0.3 63255p 0 63730p 0
+ 63755p -0.3 67230p -0.3 67255p 0 70230p 0 70255p -0.3 70730p -0.3 70755p 0 73230p 0
+ 73255p -0.3 74230p -0.3 74255p 0 76230p 0 76255p -0.3 76730p -0.3 76755p 0 77230p 0
+ 77255p -0.3 77730p -0.3 77755p 0 79230p 0 79255p -0.3 81230p -0.3 81255p 0 82230p 0
+ 82255p -0.3 82730p -0.3 82755p 0 84230p 0 84255p -0.3 84730p -0.3 84755p 0 85230p 0
+ 85255p -0.3 86230p -0.3 86255p 0 87230p 0 87255p -0.3 88730p -0.3 88755p 0 89230p 0
+ 89255p -0.3 89730p -0.3 89755p 0 90230p 0 90255p -0.3 90730p -0.3 90755p 0 91730p 0
+ 91755p -0.3 94230p -0.3 94255p 0 94730p 0 94755p -0.3 95230p -0.3 95255p 0 97230p 0
+ 97255p -0.3 98730p -0.3 98755p 0 100230p 0 100255p -0.3 100730p -0.3 100755p 0 101730p 0
+ 101755p -0.3 102230p -0.3 102255p 0 103230p 0 103255p -0.3 104230p -0.3 104255p 0 104730p 0
+ 104755p -0.3 105730p -0.3 105755p 0 106230p 0 106255p -0.3 106730p -0.3 106755p 0 107230p 0
+ 107255p -0.3 108230p -0.3 108255p 0 108730p 0 108755p -0.3 110730p -0.3 110755p 0 111230p 0
+ 111255p -0.3 112230p -0.3 112255p 0 113730p 0 113755p -0.3 114730p -0.3 114755p 0 115230p 0
+ 115255p -0.3 115730p -0.3 115755p 0 116730p 0 116755p -0.3 117230p -0.3 117255p 0 117730p 0
+ 117755p -0.3 119230p -0.3 119255p 0 119730p 0 119755p -0.3 121230p -0.3 121255p 0 122230p 0
+ 122255p -0.3 123230p -0.3 123255p 0 124230p 0 124255p -0.3 124730p -0.3 124755p 0 125230p 0
+ 125255p -0.3 125730p -0.3 125755p 0 126230p 0 126255p -0.3 126730p -0.3 126755p 0 127230p 0
+ 127255p -0.3 130730p -0.3 130755p 0 133730p 0 133755p -0.3 134230p -0.3 134255p 0 136730p 0
+ 136755p -0.3 137730p -0.3 137755p 0 139730p 0 139755p -0.3 140230p -0.3 140255p 0 140730p 0
+ 140755p -0.3 141230p -0.3 141255p 0 142730p 0 142755p -0.3 144730p -0.3 144755p 0 145730p 0
+ 145755p -0.3 146230p -0.3 146255p 0 147730p 0 147755p -0.3 148230p -0.3 148255p 0 148730p 0
+ 148755p -0.3 149730p -0.3 149755p 0 150730p 0 150755p -0.3 152230p -0.3 152255p 0 152730p 0
+ 152755p -0.3 153230p -0.3 153255p 0 153730p 0 153755p -0.3 154230p -0.3 154255p 0 155230p 0
+ 155255p -0.3 157730p -0.3 157755p 0 158230p 0 158255p -0.3 158730p -0.3 158755p 0 ) td={tdat}
Rdp dsp dp 500
Rdn dsn dn 500

* CLOCK AT L1
Vcp csp vcc PULSE(-0.3 0 200p 25p 25p 225p 500p)
Vcn csn vcc PULSE(0 -0.3 200p 25p 25p 225p 500p)
Rcp csp cp 500
Rcn csn cn 500

* RESET
* Released at 4.25 ns, 150 to 250 ps ahead of the next rising ck over the corners
Vrst rst 0 PWL(0 0 0.3n {vdd_cmos} 4.25n {vdd_cmos} 4.27n 0)

* DEVICES UNDER TEST
Xcd dp dn d vbn vccd vddd 0 cml2cmos
Xcc cp cn ck vbnc vccc vddc 0 cml2cmos
Xwd ck ckw rst vddw 0 word_div
Xdm d ck ckw q0 q1 q2 q3 q4 q5 q6 q7 vddm 0 demux18

* LOADS
* A second demux18 stands for one of the eight others on the shared clocks. Its data pin
* is driven from the bench with 40 ps edges, so the charge it draws gives the pin's
* capacitance.
Vdl dls 0 PULSE(0 {vdd_cmos} 20n 40p 40p 960p 2n)
Rdl dls dl 200
Xdl dl ck ckw l0 l1 l2 l3 l4 l5 l6 l7 vddl 0 demux18
* The other seven as their pin capacitance (3 fF on ck and on ckw, from the charge that
* igura.loads measures at tt) and 10 fF of wire each, and 10 fF of wire to the second one.
Cwck ck 0 101f
Cwckw ckw 0 101f
* word outputs into the logic, one flop input and a short wire each
Cwq0 q0 0 5f
Cwq1 q1 0 5f
Cwq2 q2 0 5f
Cwq3 q3 0 5f
Cwq4 q4 0 5f
Cwq5 q5 0 5f
Cwq6 q6 0 5f
Cwq7 q7 0 5f
Cwl0 l0 0 5f
Cwl1 l1 0 5f
Cwl2 l2 0 5f
Cwl3 l3 0 5f
Cwl4 l4 0 5f
Cwl5 l5 0 5f
Cwl6 l6 0 5f
Cwl7 l7 0 5f

.control
* SENT BITS
* PRBS7, x^7 + x^6 + 1 from all ones. Everything that outlives a run is made
* in the const plot first.
setplot const
let nb = 400
let sent = vector(nb)
let s = vector(7)*0 + 1
let n = 0
while n < nb
  let sent[n] = s[6]
  let b = (s[6] + s[5]) % 2
  let j = 6
  while j > 0
    let s[j] = s[j-1]
    let j = j - 1
  end
  let s[0] = b
  let n = n + 1
end
let nw = 16
let qs = vector(8*nw)
let t1 = 0
let off = -1
let errs = 0
let lo = 0
let hi = 400e-12
let mid = 0
let bad = 0
let dt = 5e-12
let vh = 0.6

* MAIN RUN
* Sixteen words are read up to 62 ns after the first word load near 7 ns, and the power window
* ends 64 ns after it. A 10 ps largest step against 5 ps moved the clock fall times by at most
* 1.1 ps, the input capacitances by at most 1.5% and the duty by one 5 ps sample, and left the
* bits and clock edges as they were at tt, slow and fast, with 44% fewer time points.
tran 5p 73n 0 10p uic
linearize
let dt = time[1] - time[0]
let vcmos = vecmax(v(vddm))
let vh = vcmos/2
let vhbt = vecmax(v(vcc))

* A run that lost its solution leaves NaN in the nodes, and a NaN compares unequal to itself.
* The run then stops with an error, so it prints no figure.
let probe = mean(v(vbn)) + mean(v(vbnc)) + mean(v(xcd.ep)) + mean(v(xcc.ep)) + mean(v(d)) + mean(v(ck)) + mean(v(ckw)) + mean(v(q0))
if probe ne probe
  echo "Error: the main run holds a node that is not a number"
  quit 1
end

* first falling ckw after 6 ns; words load on it and are sampled 2 ns later
let w = v(ckw)
let n = floor(6e-9/dt)
let guard = 0
while guard < 2000
  if w[n] ge vh
    if w[n+1] lt vh
      let t1 = time[n] + dt*(w[n] - vh)/(w[n] - w[n+1])
      break
    end
  end
  let n = n + 1
  let guard = guard + 1
end
* word phase: rising ck edges from the release of rst to the first load, the same at every corner
let ckv = v(ck)
let n = floor(4.27e-9/dt)
let edges = 0
while time[n] lt t1
  if ckv[n] lt vh
    if ckv[n+1] ge vh
      let edges = edges + 1
    end
  end
  let n = n + 1
end
echo "word_load_edges = $&edges"
let n = floor(4.27e-9/dt)
while ckv[n] ge vh
  let n = n + 1
end
while ckv[n] lt vh
  let n = n + 1
end
let trstck = (time[n] - 4.27e-9)*1e12
echo "rst_to_ck_ps = $&trstck"

let k = 0
while k < nw
  let m = floor((t1 + k*4e-9 + 2e-9)/dt)
  let qs[8*k] = v(q0)[m] gt vh
  let qs[8*k+1] = v(q1)[m] gt vh
  let qs[8*k+2] = v(q2)[m] gt vh
  let qs[8*k+3] = v(q3)[m] gt vh
  let qs[8*k+4] = v(q4)[m] gt vh
  let qs[8*k+5] = v(q5)[m] gt vh
  let qs[8*k+6] = v(q6)[m] gt vh
  let qs[8*k+7] = v(q7)[m] gt vh
  let k = k + 1
end

* alignment from words 1 and 2, q0 the earliest bit
let o = 0
while o < 127
  let bad = 0
  let k = 8
  while k < 24
    let bad = bad + abs(qs[k] - sent[k+o])
    let k = k + 1
  end
  if bad eq 0
    let off = o
    break
  end
  let o = o + 1
end
if off lt 0
  let errs = 8*nw
else
  let k = 0
  while k < 8*nw
    let errs = errs + abs(qs[k] - sent[k+off])
    let k = k + 1
  end
end
echo "bit_errors = $&errs"
echo "words_checked = $&nw"

* latency, from the q0 bit crossing at the cml2cmos input to q0 crossing
let k0 = 1
while k0 < nw - 1
  if qs[8*k0] ne qs[8*k0-8]
    break
  end
  let k0 = k0 + 1
end
let q = v(q0)
let n = floor((t1 + k0*4e-9)/dt)
let guard = 0
let tq = 0
while guard < 400
  if (q[n] - vh)*(q[n+1] - vh) le 0
    let tq = time[n] + dt*(q[n] - vh)/(q[n] - q[n+1])
    break
  end
  let n = n + 1
  let guard = guard + 1
end
let tbit = 242.5e-12 + (8*k0 + off)*500e-12
let lat0 = (tq - tbit)/500e-12
let lat7 = lat0 - 7
let tckwq = (tq - t1 - k0*4e-9)*1e12
echo "latency_q0_cycles = $&lat0"
echo "latency_q7_cycles = $&lat7"
echo "ckw_to_q_ps = $&tckwq"

* POWER AND CLOCK DUTY
* 128 bits from the first word edge, a whole number of clock periods
let a = floor(t1/dt)
let bb = a + floor(64e-9/dt)
let pdm = -mean(i(vddm)[$&a,$&bb])*vcmos*1e3
let pwd = -mean(i(vddw)[$&a,$&bb])*vcmos*1e3
let pcd = -mean(i(vddd)[$&a,$&bb])*vcmos*1e3 - mean(i(vccd)[$&a,$&bb])*vhbt*1e3
let pcc = -mean(i(vddc)[$&a,$&bb])*vcmos*1e3 - mean(i(vccc)[$&a,$&bb])*vhbt*1e3
let duty = mean(v(ck)[$&a,$&bb] gt vh)*100
echo "p_demux18_mw = $&pdm"
echo "p_word_div_mw = $&pwd"
echo "p_cml2cmos_mw = $&pcd"
echo "p_cml2cmos_clock_mw = $&pcc"
echo "clock_duty_pct = $&duty"

* LOCAL CLOCK EDGES
* 90 to 10% fall times of the word register's and the shift register's clock in demux18,
* each at its first fall 3 ns after the first word load
let t90 = 0.9*vcmos
let t10 = 0.1*vcmos
let falls = vector(2)
let k = 0
while k < 2
  if k eq 0
    let c = v(xdm.ckws)
  else
    let c = v(xdm.cks)
  end
  let n = floor((t1 + 3e-9)/dt)
  while c[n] lt t90
    let n = n + 1
  end
  while c[n+1] ge t90
    let n = n + 1
  end
  let ta = time[n] + dt*(c[n] - t90)/(c[n] - c[n+1])
  while c[n+1] gt t10
    let n = n + 1
  end
  let tb = time[n] + dt*(c[n] - t10)/(c[n] - c[n+1])
  let falls[k] = (tb - ta)*1e12
  let k = k + 1
end
let tword = falls[0]
let tshift = falls[1]
echo "word_clock_fall_ps = $&tword"
echo "shift_clock_fall_ps = $&tshift"

* highest gate level on the lv input pairs, held below 1.32 V
* Read from 3 ns on, because the 0.3 ns supply ramp, far faster than any real supply, lifts
* the dividers through their capacitors for a moment.
let a = floor(3e-9/dt)
let bb = length(time) - 1
let vg = max(max(vecmax(v(xcd.sp)[$&a,$&bb]), vecmax(v(xcd.sn)[$&a,$&bb])), max(vecmax(v(xcc.sp)[$&a,$&bb]), vecmax(v(xcc.sn)[$&a,$&bb])))
echo "lv_pair_gate_max_v = $&vg"

* INPUT CAPACITANCE
* Charge over swing at one rising and one falling edge, each followed by 480 ps of a held
* level. Half the difference of the two charges cancels a steady input current such as
* the follower's base current.
meas tran qcr integ i(vdp) from=6.72n to=7.2n
meas tran qcf integ i(vdp) from=7.22n to=7.7n
let cin = (qcf - qcr)/2/0.3*1e15
echo "cin_cml2cmos_ff = $&cin"
meas tran qdr integ i(vdl) from=29.98n to=30.96n
meas tran qdf integ i(vdl) from=30.98n to=31.96n
let cdata = (qdf - qdr)/2/vcmos*1e15
echo "cin_demux18_ff = $&cdata"

* SETUP MARGIN
* The data is delayed against the clock, by bisection, until the first stage
* takes the bit before. Each short run checks three words with the alignment
* found above, and stops about 1 ns after the third is read. Its 20 ps largest step
* gave the same margins as 5 ps at tt, slow and fast.
repeat 5
  let mid = (lo + hi)/2
  alterparam tdat = $&mid
  reset
  tran 5p 18n 0 20p uic
  linearize
  let probe = mean(v(vbn)) + mean(v(ck)) + mean(v(ckw)) + mean(v(q0))
  if probe ne probe
    echo "Error: a setup run holds a node that is not a number"
    quit 1
  end
  let w = v(ckw)
  let n = floor(6e-9/dt)
  let guard = 0
  let tf = 0
  while guard < 2000
    if w[n] ge vh
      if w[n+1] lt vh
        let tf = time[n]
        break
      end
    end
    let n = n + 1
    let guard = guard + 1
  end
  let bad = 0
  let k = 0
  while k < 3
    let m = floor((tf + k*4e-9 + 2e-9)/dt)
    let bad = bad + abs((v(q0)[m] gt vh) - sent[8*k+off]) + abs((v(q1)[m] gt vh) - sent[8*k+1+off])
    let bad = bad + abs((v(q2)[m] gt vh) - sent[8*k+2+off]) + abs((v(q3)[m] gt vh) - sent[8*k+3+off])
    let bad = bad + abs((v(q4)[m] gt vh) - sent[8*k+4+off]) + abs((v(q5)[m] gt vh) - sent[8*k+5+off])
    let bad = bad + abs((v(q6)[m] gt vh) - sent[8*k+6+off]) + abs((v(q7)[m] gt vh) - sent[8*k+7+off])
    let k = k + 1
  end
  if bad eq 0
    let lo = mid
  else
    let hi = mid
  end
end
let setup = lo*1e12
echo "setup_margin_ps = $&setup"
.endc
.end
