* Board around the converter: supplies, references and clock
* Expects .param fclk duty; nodes avdd dvdd refp refn clk are the macro's pins.

* supplies through 1 ohm with 100 nF, ramped while PD is high
vavdd avdd_src 0 pwl(0 0 100n {vdd})
ravdd avdd_src avdd_b 1
cavdd avdd_b 0 100n
vmavdd avdd_b avdd 0
vdvdd dvdd_src 0 pwl(0 0 100n {dvdd})
rdvdd dvdd_src dvdd_b 1
cdvdd dvdd_b 0 100n
vmdvdd dvdd_b dvdd 0

* references through 10 ohm with 100 nF; the board's references are settled before the macro powers up
vrefp refp_src 0 1.3
rrefp refp_src refp_b 10
crefp refp_b 0 100n
vmrefp refp_b refp 0
vrefn refn_src 0 0.3
rrefn refn_src refn_b 10
crefn refn_b 0 100n
vmrefn refn_b refn 0

* clock through 50 ohm with 0.5 ns edges
vclk clk_src 0 pulse(0 {dvdd} {0.25/fclk} 0.5n 0.5n {duty/fclk - 0.5n} {1/fclk})
rclk clk_src clk 50
