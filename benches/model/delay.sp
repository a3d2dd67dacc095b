* comparator decision point and delay against overdrive
.include @header@
.include @netlist@
.include @stdcells@

* core first, so it takes the same mismatch draws as in the other runs
xcore vinp vinn outp outn en pd ok tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr0b tr1b tr2b tr3b tr4b tr5b tr6b vdda 0 core
vsup vdda 0 {vdda}
vlog vdd 0 {vdd}

* trim code: the upper code of the pair, then the lower one
@trim@

* go and pd from the 1.2 V rail through a kit buffer and lsup, as from the engine
vgo go 0 pwl(@go@)
vpd pd0 0 0
xbgo go_b go vdd 0 sg13g2_buf_2
xbpd pd_b pd0 vdd 0 sg13g2_buf_2
xugo go_b en enb vdd vdda 0 lsup
xupd pd_b pd pdb vdd vdda 0 lsup

* Bisect the decision point: near the end of each cycle the strobe moves the
* held offset x against the decision by the strobe's height, which halves
* from cycle to cycle. x then holds the decision point less the DC trip point.
* It is done at both codes of the pair, the upper one first.
vstrobe strobe 0 pwl(@strobe@)
bbisect 0 x i = v(strobe) * (v(cmp_n) - v(cmp_p)) / {vdd} * 1p / @strobe_ns@n
cx x 0 1p
rx x 0 1e15

* input about the decision point, through the top-plate switches and loaded
* by the cdac, as in the search
vstep step 0 pwl(@step@)
vtrip trip 0 pwl(@trip@)
bp inp 0 v = 0.4 + (v(trip) + v(x) + v(step)) / 2
bn inn 0 v = 0.4 - (v(trip) + v(x) + v(step)) / 2
xswp vinp vdda inp 0 sg13_hv_nmos w=10u l=0.45u ng=3
xswn vinn vdda inn 0 sg13_hv_nmos w=10u l=0.45u ng=3
xcdp vinp 0 cap_cmim w=65u l=65u
xcdn vinn 0 cap_cmim w=65u l=65u

* output shifters and their loads
xdp outp cmp_p vdd 0 lsdown
xdn outn cmp_n vdd 0 lsdown
xdk ok okl vdd 0 lsdown

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(go) v(cmp_p) v(cmp_n) v(x)
tran 0.1n @stop@n 0 0.25n
wrdata delay_trace.txt v(go) v(cmp_p) v(cmp_n) v(x)
.endc
.end
