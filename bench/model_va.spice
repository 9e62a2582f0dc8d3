DAUNT model: the Verilog-A model in the ac and two-tone tests
* The model bench puts the gain mode, the fitted parameters of both modes and the
* fixture after the title line.

.param pin_dbm=-30
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}
.param second=1

.model lna daunt_lna
nlna inp inn outp outn lna low_gain={model_low_gain}
+ gain={model_gain} rin={model_rin} cin={model_cin} rout={model_rout} vip3={model_vip3} polarity={model_polarity}
+ gain_low={model_gain_low} rin_low={model_rin_low} cin_low={model_cin_low} rout_low={model_rout_low}
+ vip3_low={model_vip3_low} polarity_low={model_polarity_low}

vprobep nodep inp dc 0
xinductorp nodep 0 source_inductor
xinductorn inn 0 source_inductor
xport nodep inn sp sn port
vtone1p sp tp dc 0 ac 0.5 sin(0 {tone/2} 1.00e9)
vtone2p tp mid dc 0 sin(0 {tone*second/2} 1.02e9)
vtone1n mid tn dc 0 ac 0.5 sin(0 {tone/2} 1.00e9)
vtone2n tn sn dc 0 sin(0 {tone*second/2} 1.02e9)
rcentre mid 0 1t
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
pre_osdi daunt_lna.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 vntol=1n abstol=1p method=gear

ac lin 1 1e9 1e9
let vpins = v(inp)-v(inn)
let gain = db((v(outp)-v(outn))/vpins)
let zin = vpins/i(vprobep)
let zin_re = real(zin)
let zin_im = imag(zin)
echo "gain_db = $&gain" > model_va.txt
echo "zin_re = $&zin_re" >> model_va.txt
echo "zin_im = $&zin_im" >> model_va.txt

* two tones, then the floor with one, as the iip3 bench takes them
save outp outn
tran 5p 100n 40n 5p
let vout = v(outp)-v(outn)
linearize vout
wrdata twotone_model.dat vout

alterparam second=0
reset
save outp outn
tran 5p 100n 40n 5p
let vout = v(outp)-v(outn)
linearize vout
wrdata floor_model.dat vout
.endc
.end
