* noise: output noise of VREF at the operating point, 20 pF load
.include ../spice/qr_core.spice
.include live.inc

vsup vs 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

.control
set num_threads=1
set wr_singlescale
set sqrnoise
save i(vmib)
.include live_start.ctl
.include live_point.ctl
let vref_v = v(vref)
echo "vref_v = $&vref_v"

* density in V^2/Hz, and every generator's share integrated over the sweep
noise v(vref) vsup dec 10 0.1 1e6 1
setplot noise1
wrdata noise.txt onoise_spectrum
let d10 = onoise_spectrum[20]
let d1k = onoise_spectrum[40]
let nonfinite = mean(onoise_spectrum ne onoise_spectrum)
let f10 = frequency[20]
let f1k = frequency[40]
setplot noise2
print all > noise_parts.txt

* 0.1 to 10 Hz band
noise v(vref) vsup dec 50 0.1 10
setplot noise4
let band = onoise_total

if op1.live and op1.vref_v > 1.12 and op1.vref_v < 1.28
  if abs(noise1.f10 - 10) < 1e-6 and abs(noise1.f1k - 1e3) < 1e-4 and noise1.nonfinite = 0 and minimum(noise1.onoise_spectrum) > 0 and maximum(noise1.onoise_spectrum) < 1e-3 and band > 0 and band < 1e-3
    let onoise_10hz_nv = sqrt(noise1.d10) * 1e9
    let onoise_1khz_nv = sqrt(noise1.d1k) * 1e9
    let onoise_band_uv = sqrt(band) * 1e6
    echo "onoise_10hz_nv = $&onoise_10hz_nv"
    echo "onoise_1khz_nv = $&onoise_1khz_nv"
    echo "onoise_band_uv = $&onoise_band_uv"
  else
    echo "note: density off the 10 Hz and 1 kHz points, or not positive and finite (a fully-on nfet_g5v0d10v5 has negative thermal noise in the kit): no figures"
  end
else
  echo "note: not the live state (injectors' VSG $&op1.injector_vsg_v V, I0 $&op1.i0_na nA) or vref $&op1.vref_v V: no figures"
end
.endc
.end
