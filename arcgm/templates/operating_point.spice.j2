* Bench parameters of telescopic_ota: the common modes and the reference current
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
.param vicm={{ vicm }} vocm={{ vocm }} ibias={{ ibias_ua }}u
