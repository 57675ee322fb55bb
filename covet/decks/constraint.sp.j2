* covet constraint {{ cell }} {{ corner }} {{ history }} history, {{ 'DC point' if dc else ('stored' if stored else 'relaxed') }} cases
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

{% if stored or dc %}
* related pin: the related edge alone, the state having been stored by a relaxed cycle or set by the DC point
V{{ related }} {{ related }} 0 PWL(0 {r0*vdd} {tc} {r0*vdd} {tc+rc} {r1*vdd})
{% else %}
* related pin: a settling edge, its return, then the related edge
V{{ related }} {{ related }} 0 PWL(0 {r0*vdd} {ta} {r0*vdd} {ta+rf} {r1*vdd} {tb} {r1*vdd} {tb+rf} {r0*vdd} {tc} {r0*vdd} {tc+rc} {r1*vdd})
{% endif %}

{% if (opposite or asserted) and not (stored or dc) %}
* constrained pin: its settling level, then up to two edges at the constrained slew
V{{ constrained }} {{ constrained }} 0 PWL(0 {ds*vdd} {tz} {ds*vdd} {tz+rf} {d0*vdd} {t1-rd/2} {d0*vdd} {t1+rd/2} {d1*vdd} {t2-rd/2} {d1*vdd} {t2+rd/2} {d2*vdd})
{% if opposite %}

* the old value while the settling edge stores it, then its complement
V{{ opposite }} {{ opposite }} 0 PWL(0 {q0*vdd} {tz} {q0*vdd} {tz+rf} {q1*vdd})
{% endif %}
{% else %}
* constrained pin: up to two edges at the constrained slew
V{{ constrained }} {{ constrained }} 0 PWL(0 {d0*vdd} {t1-rd/2} {d0*vdd} {t1+rd/2} {d1*vdd} {t2-rd/2} {d1*vdd} {t2+rd/2} {d2*vdd})
{% if opposite %}
V{{ opposite }} {{ opposite }} 0 {q1*vdd}
{% endif %}
{% endif %}
{% for pin, rail in tied.items() %}
V{{ pin }} {{ pin }} {{ rail }} 0
{% endfor %}
{% for pin, name in held.items() %}
V{{ pin }} {{ pin }} 0 {{ '{' ~ name ~ '*vdd}' }}
{% endfor %}

{% if grid %}
* breakpoints that refine the time step around the related edge
VGRID grid 0 PWL(0 0{% for index in range(grid) %} {wa+{{ index }}*wh} 0{% endfor %})
RGRID grid 0 1k
{% endif %}

X1 {{ ports | join(' ') }} {{ subckt }}
CLOAD {{ output }} 0 {{ load }}
{% if stored %}

* every net of the cell and the output as the relaxed cycle left them
.ic{% for net in nets %} v(x1.{{ net }})={s{{ loop.index0 }}}{% endfor %} v({{ output }})={sq}
{% elif dc %}

* a stored state steers the DC point to the old value of a cell that could hold either
.nodeset{% for net in nets %} v(x1.{{ net }})={s{{ loop.index0 }}}{% endfor %} v({{ output }})={sq}
{% endif %}

.control
rusage all
{% for case in cases %}
{% for name, value in case.params.items() %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
tran {{ case.step }} {{ case.stop }}
meas tran vset_{{ case.name }} find v({{ output }}) at={{ case.settled }}
{% if not stored %}
{% for net in nets %}
meas tran s{{ loop.index0 }}_{{ case.name }} find v(x1.{{ net }}) at={{ case.settled }}
{% endfor %}
{% endif %}
meas tran vobs_{{ case.name }} find v({{ output }}) at={{ case.observe }}
meas tran vmax_{{ case.name }} max v({{ output }}) from={{ case.start }} to={{ case.observe }}
meas tran vmin_{{ case.name }} min v({{ output }}) from={{ case.start }} to={{ case.observe }}
meas tran tx_{{ case.name }} when v({{ output }})={{ half }} {{ case.direction }}=1 td={{ case.start }}
meas tran tl_{{ case.name }} when v({{ output }})={{ half }} cross=LAST td={{ case.start }}
{% endfor %}
.endc
.end
