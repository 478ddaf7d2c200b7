* ota_noise: noise of the ota in its phase-2 connection, referred to the differential input
{% with summing_ff = ota_load.cs_ff, output_ff = cmfb.sense_ff + wiring_ff %}{% include "ota_fixture.sp.j2" %}{% endwith %}

.control
op

* Gain from the differential input to the differential output
ac dec 50 1k 100meg
let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))

* Refer the output noise to the differential input by that gain, because
* ngspice refers it to vac, whose AC value is not the input difference
noise v(outp,outn) vac dec 50 1k 100meg
setplot noise1
let density = onoise_spectrum/ac1.gain
print density

* Write the density for the noise reader
set wr_singlescale
set wr_vecnames
wrdata noise.txt density
.endc
.end
