* cmfb_switches: the transmission gates and clock inverters of the SC CMFB of telescopic_ota
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* One instance per finger, as Magic extracts the rows and as the lookup tables were swept, with its drawn AD, AS (um2), PD, PS (um).
.subckt cmfb_switches ph1 ph2 vcm vbref outp outn cmfb csp_top csp_bottom csn_top csn_bottom vdd vss
{%- for phase in (1, 2) %}
{%- for finger in range(clock_n.fingers) %}
{%- set instance = "XINV%dN_%d" % (phase, finger) %}
{{ instance }} ph{{ phase }}b ph{{ phase }} vss vss {{ clock_n.kit_model }} W={{ clock_n.finger_w_um }} L={{ clock_n.l_um }} nf=1{{ junction(instance) }}
{%- endfor %}
{%- for finger in range(clock_p.fingers) %}
{%- set instance = "XINV%dP_%d" % (phase, finger) %}
{{ instance }} ph{{ phase }}b ph{{ phase }} vdd vdd {{ clock_p.kit_model }} W={{ clock_p.finger_w_um }} L={{ clock_p.l_um }} nf=1{{ junction(instance) }}
{%- endfor %}
{%- endfor %}
{%- for name, cap, node, phase in [
    ("S1PT", "csp_top", "vcm", 1), ("S1PB", "csp_bottom", "vbref", 1),
    ("S1NT", "csn_top", "vcm", 1), ("S1NB", "csn_bottom", "vbref", 1),
    ("S2PT", "csp_top", "outp", 2), ("S2PB", "csp_bottom", "cmfb", 2),
    ("S2NT", "csn_top", "outn", 2), ("S2NB", "csn_bottom", "cmfb", 2)] %}
{%- for finger in range(switch_n.fingers) %}
{%- set instance = "X%sN_%d" % (name, finger) %}
{{ instance }} {{ cap }} ph{{ phase }} {{ node }} vss {{ switch_n.kit_model }} W={{ switch_n.finger_w_um }} L={{ switch_n.l_um }} nf=1{{ junction(instance) }}
{%- endfor %}
{%- for finger in range(switch_p.fingers) %}
{%- set instance = "X%sP_%d" % (name, finger) %}
{{ instance }} {{ cap }} ph{{ phase }}b {{ node }} vdd {{ switch_p.kit_model }} W={{ switch_p.finger_w_um }} L={{ switch_p.l_um }} nf=1{{ junction(instance) }}
{%- endfor %}
{%- endfor %}
.ends cmfb_switches
