{#- Gate booster of a bootstrapped switch: `gate` rises to ref + VDD (less charge sharing) while ck is high and
    is held at vss while ckb is high. size: device-name prefix in design/sizes.toml; name: instance prefix. -#}
{% macro booster(size, name, ref, gate, ck, ckb) -%}
* boost capacitor, top plate charged to vdd while off
{{ cap(size ~ "CB", name ~ "t " ~ name ~ "b", instance=name ~ "CB") }}
{{ device(size ~ "MC", name ~ "t " ~ gate ~ " vdd " ~ name ~ "t", instance=name ~ "MC") }}
* bottom plate to vss: let go late (ckd), after the gate has taken the top plate's charge, and taken back at
* once (ckb), so the boost collapses before the gate is pulled down
{{ res(size ~ "RD", ckb ~ " " ~ name ~ "ckd vss", instance=name ~ "RD") }}
{{ device(size ~ "MB", name ~ "b " ~ name ~ "ckd vss vss", instance=name ~ "MB") }}
{{ device(size ~ "MBF", name ~ "b " ~ ckb ~ " vss vss", instance=name ~ "MBF") }}
* on: top plate onto the gate, bottom plate onto ref through a weak device (slow rise, DR14)
{{ device(size ~ "MT", gate ~ " " ~ name ~ "x " ~ name ~ "t " ~ name ~ "t", instance=name ~ "MT") }}
{{ device(size ~ "MI", name ~ "b " ~ gate ~ " " ~ ref ~ " vss", instance=name ~ "MI") }}
* at turn-off x comes up only once the bottom plate has pulled the boost down through MT
{{ res(size ~ "RX", ck ~ " " ~ name ~ "ckx vss", instance=name ~ "RX") }}
{{ device(size ~ "MXP", name ~ "x " ~ name ~ "ckx vdd vdd", instance=name ~ "MXP") }}
{{ device(size ~ "MXS", name ~ "x " ~ ck ~ " " ~ name ~ "b vss", instance=name ~ "MXS") }}
{{ device(size ~ "MXB", name ~ "x " ~ gate ~ " " ~ name ~ "b vss", instance=name ~ "MXB") }}
* off: gate to vss through MG2, whose gate sits at vdd, once ckg is up and the boost has collapsed; MGP holds
* their middle node at vdd while on, so MG2 never sees the boosted gate against a low node
{{ res(size ~ "RG", ckb ~ " " ~ name ~ "ckg vss", instance=name ~ "RG") }}
{{ device(size ~ "MG2", gate ~ " vdd " ~ name ~ "n vss", instance=name ~ "MG2") }}
{{ device(size ~ "MGB", name ~ "n " ~ name ~ "ckg " ~ name ~ "m vss", instance=name ~ "MGB") }}
{{ device(size ~ "MGA", name ~ "m " ~ ckb ~ " vss vss", instance=name ~ "MGA") }}
{{ device(size ~ "MGP", name ~ "n " ~ name ~ "ckg vdd vdd", instance=name ~ "MGP") }}
{%- endmacro %}
