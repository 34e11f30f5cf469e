* dc_path: odd-symmetric MOS resistor, two equal PMOS in anti-series with gates and well at the midpoint
{{ generated }}
.subckt dc_path A B
* Both halves read the one size mr, so the element cannot lose its symmetry in the sizes file.
{{ mos("xma", "A mid mid mid", "pfet_01v8_lvt", "mr") }}
{{ mos("xmb", "B mid mid mid", "pfet_01v8_lvt", "mr") }}
.ends dc_path
