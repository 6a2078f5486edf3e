* tail_bias: the tail M5 and the bias branches of telescopic_ota
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* One instance per finger, as Magic extracts the rows and as the lookup tables were swept, with its drawn AD, AS (um2), PD, PS (um).
.subckt tail_bias ibias tail vcasn vcasp vbref vdd vss
{%- macro fingers(name, part, drain, gate, source, body) %}
{%- for finger in range(part.fingers) %}
{%- set instance = "X%s_%d" % (name, finger) %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ part.kit_model }} W={{ part.finger_w_um }} L={{ part.l_um }} nf=1{{ junction(instance) }}
{%- endfor %}
{%- endmacro %}
{{- fingers("REF", reference, "ibias", "ibias", "vss", "vss") }}
{{- fingers("M5", m5, "tail", "ibias", "vss", "vss") }}
{{- fingers("CASPSINK", casp_sink, "vcasp", "ibias", "vss", "vss") }}
{{- fingers("BREFSINK", bref_sink, "vbref", "ibias", "vss", "vss") }}
{{- fingers("CASNSINK", casn_sink, "vcasnref", "ibias", "vss", "vss") }}
{{- fingers("CASPDIODE", casp_diode, "vcasp", "vcasp", "vdd", "vdd") }}
{{- fingers("CASNSOURCE", casn_source, "vcasn", "vcasnref", "vdd", "vdd") }}
{{- fingers("CASNMIRROR", casn_mirror, "vcasnref", "vcasnref", "vdd", "vdd") }}
{%- if casn_diode.series %}
{%- for finger in range(casn_diode.fingers) %}
{%- set instance = "XCASNDIODE_%d" % finger %}
{{ instance }} {{ "vcasn" if loop.first else "stack%d" % finger }} vcasn {{ "tail" if loop.last else "stack%d" % (finger + 1) }} vss {{ casn_diode.kit_model }} W={{ casn_diode.finger_w_um }} L={{ casn_diode.l_um }} nf=1{{ junction(instance) }}
{%- endfor %}
{%- else %}
{{- fingers("CASNDIODE", casn_diode, "vcasn", "vcasn", "tail", "vss") }}
{%- endif %}
{{- fingers("BREFCASCODE", bref_cascode, "vbref", "vcasp", "yref", "vdd") }}
{{- fingers("BREFLOAD", bref_load, "yref", "vbref", "vdd", "vdd") }}
.ends tail_bias
