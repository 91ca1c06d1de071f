* slope: walp_follower mean supply power for a 0.5 Vpp square about 0.9 V into {{ cload }} at {{ slope_khz | join(", ") }} kHz
* {{ generated }}
* {{ first_edge_note }}
* Each frequency runs from the supply ramp, and python3 -m walp.slope averages its second period.
{%- macro square(khz) -%}
0.65 1.15 {{ first_edge_us }}u 10n 10n {{ "%g" | format(500 / khz - 0.01) }}u {{ "%g" | format(1000 / khz) }}u
{%- endmacro %}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 pulse({{ square(slope_khz[0]) }})
Xdut in out out vdd 0 walp_follower
Cl out 0 {{ cload }}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
{%- for khz in slope_khz %}

* {{ khz }} kHz, two periods
{%- if not loop.first %}
alter @vin[pulse] = [ {{ square(khz) }} ]
{%- endif %}
tran 0.1u {{ "%g" | format(first_edge_us + 2000 / khz) }}u 0 50n
let supply = -i(Vdd)
wrdata slope_{{ khz }}khz.txt v(in) v(vdd) supply
{%- endfor %}

echo "first_edge_us = {{ first_edge_us }}"
.endc
.end
