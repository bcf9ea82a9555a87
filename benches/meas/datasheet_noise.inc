* the bench sets vdd, latch_threshold and t_fire as parameters
.csparam supply={vdd}
.csparam latch_threshold={latch_threshold}
.csparam t_fire={t_fire}

.control
run

* integration time: SAE at half the supply until the integration node has fallen by the latch threshold
let sae_level = supply/2
let end_level = supply-latch_threshold
meas tran sae_rise when v(sae)=$&sae_level rise=1 td=$&t_fire
meas tran integration_end when v(xsense.int)=$&end_level fall=1 td=$&t_fire
let integration_ps = (integration_end-sae_rise)*1e12
if integration_ps <= 0
  echo "error: no integration time"
  quit 1
end
echo "integration_ps = $&integration_ps"

* input-referred noise of the snapshot pair over the integrator's noise bandwidth, 1/(2 T)
* the sweep starts exactly six decades down so that its last point falls on the band edge
let band_hz = 0.5/(integration_ps*1e-12)
let band_from = band_hz*1e-6
let band_width = band_hz-band_from
let noise_band_ghz = band_hz*1e-9
echo "noise_band_ghz = $&noise_band_ghz"
set band_width = "$&band_width"
noise v(int,intb) vin dec 20 $&band_from $&band_hz
let noise_input_uv = inoise_total*1e6
let noise_density_nv = inoise_total/sqrt($band_width)*1e9
echo "noise_input_uv = $&noise_input_uv"
echo "noise_density_nv = $&noise_density_nv"
.endc
