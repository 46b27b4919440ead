* dut: supply, a bench-side copy of the bias block and the LNA pair, shared by every bench
* {{ generated }}
* {{ digest }}
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias block of kit devices, the lna_bias schematic under a bench name until lna_bias is laid out inside lna
{% filter replace(".subckt lna_bias ", ".subckt bench_bias ") | replace(".ends lna_bias", ".ends bench_bias") -%}
{% include "lna_bias.spice.j2" %}
{%- endfilter %}
* test copies on a source of their own, since they draw nothing from VDD in use
Vtest vtest 0 {vdd}
Xbias vdd vss ibcg ibcas ibbst vtest vtest vss bench_bias
Xdut vdd vss inp inn outp outn ibcg ibcas ibbst lna
