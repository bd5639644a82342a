* comparator noise, preamp and latch densities at their evaluation bias
* ----------------------------------------------------------------------------
* noise_density.sp.j2    Preamp and latch noise densities for the noise bench
* ----------------------------------------------------------------------------
.include "{{ parameters }}"

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vhigh high 0 {vdd}

* preamp halfway through its integration
* The inductors hold each net at its transient value for the operating point
* and leave it free at the frequencies of interest.
vpp pp cm dc {{ trip / 2 }} ac 1
vpn pn cm dc {{ -trip / 2 }}
xpre pp pn high pop pon vdd vss comparator
{%- for net, volts in preamp.items() %}
lpre{{ net }} xpre.{{ net }} bpre{{ net }} {{ hold }}
vpre{{ net }} bpre{{ net }} 0 {{ volts }}
{%- endfor %}
ipd 0 xpre.dip dc 0 ac 0
ipn xpre.din 0 dc 0 ac 0

* latch halfway through its own integration, inputs forced
vlp lp cm dc {{ trip / 2 }}
vln ln cm dc {{ -trip / 2 }}
xlat lp ln high lop lon vdd vss comparator
vld xlat.dip 0 dc {{ latch_input }} ac 1
vldn xlat.din 0 dc {{ latch_input }}
{%- for net, volts in latch.items() %}
llat{{ net }} xlat.{{ net }} blat{{ net }} {{ hold }}
vlat{{ net }} blat{{ net }} 0 {{ volts }}
{%- endfor %}

.control
op
let supply = v(vdd)
print supply
{%- if hand %}
let gm = {{ hand }}[gm]
let id = {{ hand }}[id]
print gm
print id
{%- endif %}

noise v(xpre.dip, xpre.din) vpp dec 40 {{ low }} {{ high }}
setplot noise1
wrdata preamp_noise.txt inoise_spectrum

noise v(xlat.xp, xlat.xn) vld dec 40 {{ low }} {{ high }}
setplot noise3
wrdata latch_noise.txt inoise_spectrum

* differential current into the preamp outputs for their capacitance
alter @vpp[acmag] = 0
alter @vld[acmag] = 0
alter @ipd[acmag] = 1
alter @ipn[acmag] = 1
ac dec 40 {{ low }} {{ high }}
let capacitance = imag(1 / v(xpre.dip)) / (2 * pi * frequency)
meas ac cap find capacitance at={{ probe }}
.endc
