* covet capacitance {{ cell }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

VVPWR VPWR 0 {vdd}
VVGND VGND 0 0
VVPB VPB VPWR 0
VVNB VNB VGND 0

* the driven pin rises and falls from an ideal source, the others hold their idle levels
VIN {{ pin }} 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
{% for other, rail in tied.items() %}
V{{ other }} {{ other }} {{ rail }} 0
{% endfor %}

X1 {{ ports | join(' ') }} {{ subckt }}
{% for output in outputs %}
CLOAD{{ loop.index }} {{ output }} 0 {{ load }}
{% endfor %}

.control
rusage all
{% for case in cases %}
{% for name, value in case.params.items() %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
tran {{ case.step }} {{ case.stop }}
meas tran qrise_{{ case.name }} integ i(VIN) from={{ case.rise_from }} to={{ case.rise_to }}
meas tran qfall_{{ case.name }} integ i(VIN) from={{ case.fall_from }} to={{ case.fall_to }}
meas tran vtop_{{ case.name }} find v({{ pin }}) at={{ case.rise_to }}
{% endfor %}
.endc
.end
