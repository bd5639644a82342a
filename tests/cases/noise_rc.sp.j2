* static noise source check, RC filter
* ----------------------------------------------------------------------------
* noise_rc.sp.j2    RC low-pass driven by a PWL noise source, against .noise
* ----------------------------------------------------------------------------
* The pole is at 10 ns, so NT = 1 ns keeps the bench ratio of a tenth. 20 us
* hold about a thousand independent output values.
{%- if analysis == "noise" %}
vin in 0 dc 0 ac 1
{%- else %}
bin in 0 {{ source }}
vgrid grid 0 {{ grid }}
{%- endif %}
r1 in out 10k noisy={{ noisy }}
c1 out 0 1p

.control
{%- if analysis == "noise" %}
noise v(out) vin dec 20 1e3 1e12
setplot noise1
wrdata source_noise.txt inoise_spectrum
setplot noise2
let reference = onoise_total
print reference
echo "band = 5e6"
echo "band = 5e7"
echo "step = 1e-9"
echo "stop = 20.0005e-6"
{%- else %}
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran transient rms v(out) from=1u to=20u
{%- endif %}
.endc
.end
