* comparator input-referred noise
.include @header@
.include @netlist@

* core first, so it takes the same mismatch draws as in the other runs
xcore vinp vinn outp outn en pd ok @trim@ vdda 0 core
vsup vdda 0 {vdda}
vlog vdd 0 {vdd}
vhigh high 0 {vdda}
vlow low 0 0
ven en 0 {vdda}
vpd pd 0 0

* input held at the trip point, so the third stage sits at balance
vinp vinp 0 dc {0.4 + @trip@ / 2} ac 1
vinn vinn 0 dc {0.4 - @trip@ / 2} ac 0

* poly resistor beside it, fed through 1 Mohm, to show that it makes noise
vfeed feed 0 dc 1 ac 1
rfeed feed rn 1meg
xrn rn 0 0 rppd w=0.5u l=10u

xdp outp outp1 vdd 0 lsdown
xdn outn outn1 vdd 0 lsdown
xdo ok ok1 vdd 0 lsdown

.control
set num_threads=1
op
print v(rn) v(@thp@) v(@thn@)
noise v(@thp@, @thn@) vinp dec 20 10 100g
setplot noise1
print onoise_spectrum[0] inoise_spectrum[0]
setplot noise2
print onoise_total
noise v(rn) vfeed dec 10 1k 100k
setplot noise3
print onoise_spectrum[0]

* input capacitance of each side at balance
ac lin 1 1meg 1meg
let input_p = abs(imag(i(vinp))) / (2 * pi * 1meg)
print input_p
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 1meg 1meg
let input_n = abs(imag(i(vinn))) / (2 * pi * 1meg)
print input_n
.endc
.end
