noofuse strongarm input-referred noise, an estimate from .noise on the input stage

Vdda vdda 0 {vdd}

* both inputs at 0.15 V behind 3 kOhm, as at the threshold
Vinp inp_source 0 dc 0.15 ac 1
Vinn inn_source 0 dc 0.15
Rinp_source inp_source inp 3k
Rinn_source inn_source inn 3k

* Input networks, tail and pair of cells/strongarm.spice, device for device; keep them equal.
* The pair's drains are held at 0.3 V, where they sit while the pair integrates onto the latch,
* because the comparator has no steady operating point during a decision.
XRP inp gp 0 sky130_fd_pr__res_high_po_0p69 l=20
XRN inn gn 0 sky130_fd_pr__res_high_po_0p69 l=20
XCP 0 gp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCN 0 gn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XT tail 0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XI1A dp gp tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI1B dp gp tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI2A dn gn tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI2B dn gn tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vdp dp 0 dc 0.3
Vdn dn 0 dc 0.3

* differential drain current as a voltage, 1 V per uA
Bdiff diff 0 v = 1e6 * (i(Vdp) - i(Vdn))

* ngspice has no periodic noise analysis. We integrate the stage's input-referred noise from
* 100 kHz up to 1/(2 t) for an integration time t of 8 ns, about the schematic's typical decision
* time and shorter than the drawn one, which gives the wider band. The
* figure is an estimate and is printed as one.
.control
set num_threads=1
op
let tail_ua = 1e6 * (i(Vdp) + i(Vdn))
noise v(diff) vinp dec 20 100k 62.5meg
setplot noise1
let density_1mhz_nv = 1e9 * inoise_spectrum[20]
echo "noise_density_1mhz_nv = $&density_1mhz_nv"
setplot noise2
let input_noise_uv = 1e6 * inoise_total
echo "noise_estimate_input_uv_rms = $&input_noise_uv"
setplot op1
echo "tail_ua = $&tail_ua"
.endc

.end
