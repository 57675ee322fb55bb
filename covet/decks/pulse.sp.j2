* covet pulse width {{ cell }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

* supplies, wells in series so a supply sweep moves them too
VVPWR VPWR 0 {vdd}
VVGND VGND 0 0
VVPB VPB VPWR 0
VVNB VNB VGND 0

* clock: a settling edge and its return, then the pulse, whose edges have the tabled slew
V{{ clock }} {{ clock }} 0 PWL(0 {c0*vdd} {ta} {c0*vdd} {ta+rf} {c1*vdd} {tb} {c1*vdd} {tb+rf} {c2*vdd} {tc} {c2*vdd} {tc+rc} {c3*vdd} {td} {c3*vdd} {td+rc} {c4*vdd})

{% if returns %}
* clock: a capture of 1, then the level it holds during the clear pulse
V{{ data }} {{ data }} 0 PWL(0 {d0*vdd} {t1-rd/2} {d0*vdd} {t1+rd/2} {d1*vdd} {t2-rd/2} {d1*vdd} {t2+rd/2} {d2*vdd})
{% else %}
* data: one fast edge to the value the pulse must capture
V{{ data }} {{ data }} 0 PWL(0 {d0*vdd} {t1-rd/2} {d0*vdd} {t1+rd/2} {d1*vdd})
{% endif %}
{% for pin, rail in tied.items() %}
V{{ pin }} {{ pin }} {{ rail }} 0
{% endfor %}

{% if grid %}
* breakpoints that refine the time step around the pulse
VGRID grid 0 PWL(0 0{% for index in range(grid) %} {wa+{{ index }}*wh} 0{% endfor %})
RGRID grid 0 1k
{% endif %}

X1 {{ ports | join(' ') }} {{ subckt }}
CLOAD {{ output }} 0 {{ load }}

.control
rusage all
{% for case in cases %}
{% for name, value in case.params.items() %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
tran {{ case.step }} {{ case.stop }}
meas tran vset_{{ case.name }} find v({{ output }}) at={{ case.settled }}
meas tran vobs_{{ case.name }} find v({{ output }}) at={{ case.observe }}
meas tran vmax_{{ case.name }} max v({{ output }}) from={{ case.start }} to={{ case.observe }}
meas tran vmin_{{ case.name }} min v({{ output }}) from={{ case.start }} to={{ case.observe }}
meas tran tx_{{ case.name }} when v({{ output }})={{ half }} {{ case.direction }}=1 td={{ case.start }}
meas tran tl_{{ case.name }} when v({{ output }})={{ half }} cross=LAST td={{ case.start }}
{% endfor %}
.endc
.end
