* Whole-modulator bench netlist, shared by the main and power decks.
* The deck sets uin (DC input in full scale), tclk and fast (1 = fast mode).

* SUPPLIES
* bond wire and pad: 0.5 Ohm on the supply, 50 Ohm sources for the references, input and clock
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrp vrp_src 0 0.85
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0.35
Rrn vrn_src vrefn 50
Vip vip_src 0 {0.6 + uin*0.25}
Rip vip_src vinp 50
Vim vim_src 0 {0.6 - uin*0.25}
Rim vim_src vinn 50
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50
Vmode mode_src 0 {fast*vdd}
Rmode mode_src mode 1k

* DUT
XDUT vdd 0 clk mode vinp vinn vrefp vrefn bs atrivo

* LOAD
Cbs bs 0 50f
