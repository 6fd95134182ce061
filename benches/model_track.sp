Hodex model fit: the sampling network tracking a sine through the datasheet's source
* Both DACs track a differential sine with TRK, TOP and FB1 to FB3 high, as in counts 0 to 3 of a
* conversion, with each stage of the comparator in its loop as the top plates' load. The charge through each
* DAC's VCM port is what its top plate would hold if TOP fell at that instant; the model bench integrates it
* over whole periods from tfit and fits how the sample lags the source.
* Expects .param fin (Hz) and amplitude (V peak, VINP - VINN).

.param edge=0.5n tramp=200n tpd=400n tsine=500n
* fitted from 2 us: fitted from 1 us, the error's two periods still differed by 0.3 LSB rms at ss
.param tfit=2u periods=2
* reltol 1e-4: the fitted error is a few hundred uV of a 0.45 V swing on each side
.option klu reltol=1e-4 vntol=1e-7
.include benches/comparator_front.spice
.csparam tfit={tfit} fin={fin} periods={periods}

* supplies, ramped with PD high
Vavdd avdd_s 0 pwl(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 100n
Vdvdd dvdd_s 0 pwl(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 100n
Viavdd avdd avdd_cmp 0

* input: 0.8 V with the supplies, the sine from tsine, each side through 50 ohm with 2 pF at the pin
Vinp_cm vinp_c 0 pwl(0 0 {tramp} 0.8)
Vinp_ac vinp_s vinp_c sin(0 {amplitude/2} {fin} {tsine})
Rinp vinp_s vinp 50
Cinp vinp 0 2p
Vinn_cm vinn_c 0 pwl(0 0 {tramp} 0.8)
Vinn_ac vinn_s vinn_c sin(0 {-amplitude/2} {fin} {tsine})
Rinn vinn_s vinn 50
Cinn vinn 0 2p

* power-down, released at tpd
Vpd pd_s 0 pwl(0 0 {tramp} {dvdd} {tpd} {dvdd} {tpd+edge} 0)
Rpd pd_s pd 50

* sequencer outputs in the tracking counts: every loop closed, no strobe, code 0 (the N side its complement)
Vhigh high_s 0 pwl(0 0 {tramp} {dvdd})
Rtrk high_s trk 50
Rtop high_s top 50
Rfb1 high_s fb1 50
Rfb2 high_s fb2 50
Rfb3 high_s fb3 50
Rlat 0 lat 50
Rp9 0 p9 50
Rp8 0 p8 50
Rp7 0 p7 50
Rp6 0 p6 50
Rp5 0 p5 50
Rp4 0 p4 50
Rp3 0 p3 50
Rp2 0 p2 50
Rp1 0 p1 50
Rp0 0 p0 50
Rpdum 0 pdum 50
Rn9 high_s n9 50
Rn8 high_s n8 50
Rn7 high_s n7 50
Rn6 high_s n6 50
Rn5 high_s n5 50
Rn4 high_s n4 50
Rn3 high_s n3 50
Rn2 high_s n2 50
Rn1 high_s n1 50
Rn0 high_s n0 50
Rndum high_s ndum 50

.control
set num_threads=1
save v(vinp_s) v(vinn_s) i(vvcmp) i(vvcmn)
let tstop = tfit + periods/fin
let tmax = 0.002/fin
tran 1n $&tstop 0 $&tmax

* the ammeters' currents under names that hold no brackets
let vsp = v(vinp_s)
let vsn = v(vinn_s)
let ivcmp = i(vvcmp)
let ivcmn = i(vvcmn)
write model_track.raw vsp vsn ivcmp ivcmn
echo "track_start_s = $&tfit"
echo "track_periods = $&periods"
echo "track_frequency_hz = $&fin"
echo "model_track_done = 1"
.endc
.end
