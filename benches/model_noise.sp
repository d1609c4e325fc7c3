LETFA delay cell noise at the ring's bias points

.include corner.spice
.include cells.spice
.include model_bias.spice

* 32 cells, each with its inputs and outputs held at one point of the running cycle.
* The noise current into outa of each is read through its vsense and turned into a voltage
* by its hsense, one volt an ampere.
vdd vdd 0 {vdd}
vpd pd 0 0
vina0 ina0 0 dc {bias_ina_0} ac 1
vinb0 inb0 0 dc {bias_inb_0}
vouta0 outa_force0 0 dc {bias_outa_0}
vsense0 outa_force0 outa0 0
voutb0 outb0 0 dc {bias_outb_0}
hsense0 sense0 0 vsense0 1
xcell0 ina0 outa0 inb0 outb0 pd vdd 0 letfa_delay
vina1 ina1 0 dc {bias_ina_1} ac 1
vinb1 inb1 0 dc {bias_inb_1}
vouta1 outa_force1 0 dc {bias_outa_1}
vsense1 outa_force1 outa1 0
voutb1 outb1 0 dc {bias_outb_1}
hsense1 sense1 0 vsense1 1
xcell1 ina1 outa1 inb1 outb1 pd vdd 0 letfa_delay
vina2 ina2 0 dc {bias_ina_2} ac 1
vinb2 inb2 0 dc {bias_inb_2}
vouta2 outa_force2 0 dc {bias_outa_2}
vsense2 outa_force2 outa2 0
voutb2 outb2 0 dc {bias_outb_2}
hsense2 sense2 0 vsense2 1
xcell2 ina2 outa2 inb2 outb2 pd vdd 0 letfa_delay
vina3 ina3 0 dc {bias_ina_3} ac 1
vinb3 inb3 0 dc {bias_inb_3}
vouta3 outa_force3 0 dc {bias_outa_3}
vsense3 outa_force3 outa3 0
voutb3 outb3 0 dc {bias_outb_3}
hsense3 sense3 0 vsense3 1
xcell3 ina3 outa3 inb3 outb3 pd vdd 0 letfa_delay
vina4 ina4 0 dc {bias_ina_4} ac 1
vinb4 inb4 0 dc {bias_inb_4}
vouta4 outa_force4 0 dc {bias_outa_4}
vsense4 outa_force4 outa4 0
voutb4 outb4 0 dc {bias_outb_4}
hsense4 sense4 0 vsense4 1
xcell4 ina4 outa4 inb4 outb4 pd vdd 0 letfa_delay
vina5 ina5 0 dc {bias_ina_5} ac 1
vinb5 inb5 0 dc {bias_inb_5}
vouta5 outa_force5 0 dc {bias_outa_5}
vsense5 outa_force5 outa5 0
voutb5 outb5 0 dc {bias_outb_5}
hsense5 sense5 0 vsense5 1
xcell5 ina5 outa5 inb5 outb5 pd vdd 0 letfa_delay
vina6 ina6 0 dc {bias_ina_6} ac 1
vinb6 inb6 0 dc {bias_inb_6}
vouta6 outa_force6 0 dc {bias_outa_6}
vsense6 outa_force6 outa6 0
voutb6 outb6 0 dc {bias_outb_6}
hsense6 sense6 0 vsense6 1
xcell6 ina6 outa6 inb6 outb6 pd vdd 0 letfa_delay
vina7 ina7 0 dc {bias_ina_7} ac 1
vinb7 inb7 0 dc {bias_inb_7}
vouta7 outa_force7 0 dc {bias_outa_7}
vsense7 outa_force7 outa7 0
voutb7 outb7 0 dc {bias_outb_7}
hsense7 sense7 0 vsense7 1
xcell7 ina7 outa7 inb7 outb7 pd vdd 0 letfa_delay
vina8 ina8 0 dc {bias_ina_8} ac 1
vinb8 inb8 0 dc {bias_inb_8}
vouta8 outa_force8 0 dc {bias_outa_8}
vsense8 outa_force8 outa8 0
voutb8 outb8 0 dc {bias_outb_8}
hsense8 sense8 0 vsense8 1
xcell8 ina8 outa8 inb8 outb8 pd vdd 0 letfa_delay
vina9 ina9 0 dc {bias_ina_9} ac 1
vinb9 inb9 0 dc {bias_inb_9}
vouta9 outa_force9 0 dc {bias_outa_9}
vsense9 outa_force9 outa9 0
voutb9 outb9 0 dc {bias_outb_9}
hsense9 sense9 0 vsense9 1
xcell9 ina9 outa9 inb9 outb9 pd vdd 0 letfa_delay
vina10 ina10 0 dc {bias_ina_10} ac 1
vinb10 inb10 0 dc {bias_inb_10}
vouta10 outa_force10 0 dc {bias_outa_10}
vsense10 outa_force10 outa10 0
voutb10 outb10 0 dc {bias_outb_10}
hsense10 sense10 0 vsense10 1
xcell10 ina10 outa10 inb10 outb10 pd vdd 0 letfa_delay
vina11 ina11 0 dc {bias_ina_11} ac 1
vinb11 inb11 0 dc {bias_inb_11}
vouta11 outa_force11 0 dc {bias_outa_11}
vsense11 outa_force11 outa11 0
voutb11 outb11 0 dc {bias_outb_11}
hsense11 sense11 0 vsense11 1
xcell11 ina11 outa11 inb11 outb11 pd vdd 0 letfa_delay
vina12 ina12 0 dc {bias_ina_12} ac 1
vinb12 inb12 0 dc {bias_inb_12}
vouta12 outa_force12 0 dc {bias_outa_12}
vsense12 outa_force12 outa12 0
voutb12 outb12 0 dc {bias_outb_12}
hsense12 sense12 0 vsense12 1
xcell12 ina12 outa12 inb12 outb12 pd vdd 0 letfa_delay
vina13 ina13 0 dc {bias_ina_13} ac 1
vinb13 inb13 0 dc {bias_inb_13}
vouta13 outa_force13 0 dc {bias_outa_13}
vsense13 outa_force13 outa13 0
voutb13 outb13 0 dc {bias_outb_13}
hsense13 sense13 0 vsense13 1
xcell13 ina13 outa13 inb13 outb13 pd vdd 0 letfa_delay
vina14 ina14 0 dc {bias_ina_14} ac 1
vinb14 inb14 0 dc {bias_inb_14}
vouta14 outa_force14 0 dc {bias_outa_14}
vsense14 outa_force14 outa14 0
voutb14 outb14 0 dc {bias_outb_14}
hsense14 sense14 0 vsense14 1
xcell14 ina14 outa14 inb14 outb14 pd vdd 0 letfa_delay
vina15 ina15 0 dc {bias_ina_15} ac 1
vinb15 inb15 0 dc {bias_inb_15}
vouta15 outa_force15 0 dc {bias_outa_15}
vsense15 outa_force15 outa15 0
voutb15 outb15 0 dc {bias_outb_15}
hsense15 sense15 0 vsense15 1
xcell15 ina15 outa15 inb15 outb15 pd vdd 0 letfa_delay
vina16 ina16 0 dc {bias_ina_16} ac 1
vinb16 inb16 0 dc {bias_inb_16}
vouta16 outa_force16 0 dc {bias_outa_16}
vsense16 outa_force16 outa16 0
voutb16 outb16 0 dc {bias_outb_16}
hsense16 sense16 0 vsense16 1
xcell16 ina16 outa16 inb16 outb16 pd vdd 0 letfa_delay
vina17 ina17 0 dc {bias_ina_17} ac 1
vinb17 inb17 0 dc {bias_inb_17}
vouta17 outa_force17 0 dc {bias_outa_17}
vsense17 outa_force17 outa17 0
voutb17 outb17 0 dc {bias_outb_17}
hsense17 sense17 0 vsense17 1
xcell17 ina17 outa17 inb17 outb17 pd vdd 0 letfa_delay
vina18 ina18 0 dc {bias_ina_18} ac 1
vinb18 inb18 0 dc {bias_inb_18}
vouta18 outa_force18 0 dc {bias_outa_18}
vsense18 outa_force18 outa18 0
voutb18 outb18 0 dc {bias_outb_18}
hsense18 sense18 0 vsense18 1
xcell18 ina18 outa18 inb18 outb18 pd vdd 0 letfa_delay
vina19 ina19 0 dc {bias_ina_19} ac 1
vinb19 inb19 0 dc {bias_inb_19}
vouta19 outa_force19 0 dc {bias_outa_19}
vsense19 outa_force19 outa19 0
voutb19 outb19 0 dc {bias_outb_19}
hsense19 sense19 0 vsense19 1
xcell19 ina19 outa19 inb19 outb19 pd vdd 0 letfa_delay
vina20 ina20 0 dc {bias_ina_20} ac 1
vinb20 inb20 0 dc {bias_inb_20}
vouta20 outa_force20 0 dc {bias_outa_20}
vsense20 outa_force20 outa20 0
voutb20 outb20 0 dc {bias_outb_20}
hsense20 sense20 0 vsense20 1
xcell20 ina20 outa20 inb20 outb20 pd vdd 0 letfa_delay
vina21 ina21 0 dc {bias_ina_21} ac 1
vinb21 inb21 0 dc {bias_inb_21}
vouta21 outa_force21 0 dc {bias_outa_21}
vsense21 outa_force21 outa21 0
voutb21 outb21 0 dc {bias_outb_21}
hsense21 sense21 0 vsense21 1
xcell21 ina21 outa21 inb21 outb21 pd vdd 0 letfa_delay
vina22 ina22 0 dc {bias_ina_22} ac 1
vinb22 inb22 0 dc {bias_inb_22}
vouta22 outa_force22 0 dc {bias_outa_22}
vsense22 outa_force22 outa22 0
voutb22 outb22 0 dc {bias_outb_22}
hsense22 sense22 0 vsense22 1
xcell22 ina22 outa22 inb22 outb22 pd vdd 0 letfa_delay
vina23 ina23 0 dc {bias_ina_23} ac 1
vinb23 inb23 0 dc {bias_inb_23}
vouta23 outa_force23 0 dc {bias_outa_23}
vsense23 outa_force23 outa23 0
voutb23 outb23 0 dc {bias_outb_23}
hsense23 sense23 0 vsense23 1
xcell23 ina23 outa23 inb23 outb23 pd vdd 0 letfa_delay
vina24 ina24 0 dc {bias_ina_24} ac 1
vinb24 inb24 0 dc {bias_inb_24}
vouta24 outa_force24 0 dc {bias_outa_24}
vsense24 outa_force24 outa24 0
voutb24 outb24 0 dc {bias_outb_24}
hsense24 sense24 0 vsense24 1
xcell24 ina24 outa24 inb24 outb24 pd vdd 0 letfa_delay
vina25 ina25 0 dc {bias_ina_25} ac 1
vinb25 inb25 0 dc {bias_inb_25}
vouta25 outa_force25 0 dc {bias_outa_25}
vsense25 outa_force25 outa25 0
voutb25 outb25 0 dc {bias_outb_25}
hsense25 sense25 0 vsense25 1
xcell25 ina25 outa25 inb25 outb25 pd vdd 0 letfa_delay
vina26 ina26 0 dc {bias_ina_26} ac 1
vinb26 inb26 0 dc {bias_inb_26}
vouta26 outa_force26 0 dc {bias_outa_26}
vsense26 outa_force26 outa26 0
voutb26 outb26 0 dc {bias_outb_26}
hsense26 sense26 0 vsense26 1
xcell26 ina26 outa26 inb26 outb26 pd vdd 0 letfa_delay
vina27 ina27 0 dc {bias_ina_27} ac 1
vinb27 inb27 0 dc {bias_inb_27}
vouta27 outa_force27 0 dc {bias_outa_27}
vsense27 outa_force27 outa27 0
voutb27 outb27 0 dc {bias_outb_27}
hsense27 sense27 0 vsense27 1
xcell27 ina27 outa27 inb27 outb27 pd vdd 0 letfa_delay
vina28 ina28 0 dc {bias_ina_28} ac 1
vinb28 inb28 0 dc {bias_inb_28}
vouta28 outa_force28 0 dc {bias_outa_28}
vsense28 outa_force28 outa28 0
voutb28 outb28 0 dc {bias_outb_28}
hsense28 sense28 0 vsense28 1
xcell28 ina28 outa28 inb28 outb28 pd vdd 0 letfa_delay
vina29 ina29 0 dc {bias_ina_29} ac 1
vinb29 inb29 0 dc {bias_inb_29}
vouta29 outa_force29 0 dc {bias_outa_29}
vsense29 outa_force29 outa29 0
voutb29 outb29 0 dc {bias_outb_29}
hsense29 sense29 0 vsense29 1
xcell29 ina29 outa29 inb29 outb29 pd vdd 0 letfa_delay
vina30 ina30 0 dc {bias_ina_30} ac 1
vinb30 inb30 0 dc {bias_inb_30}
vouta30 outa_force30 0 dc {bias_outa_30}
vsense30 outa_force30 outa30 0
voutb30 outb30 0 dc {bias_outb_30}
hsense30 sense30 0 vsense30 1
xcell30 ina30 outa30 inb30 outb30 pd vdd 0 letfa_delay
vina31 ina31 0 dc {bias_ina_31} ac 1
vinb31 inb31 0 dc {bias_inb_31}
vouta31 outa_force31 0 dc {bias_outa_31}
vsense31 outa_force31 outa31 0
voutb31 outb31 0 dc {bias_outb_31}
hsense31 sense31 0 vsense31 1
xcell31 ina31 outa31 inb31 outb31 pd vdd 0 letfa_delay

* No KLU, which breaks .noise. Analysis k leaves its spectrum in plot noise(2k+1).
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense0) vina0 dec 10 1k 20g
wrdata noise0.txt noise1.onoise_spectrum
noise v(sense1) vina1 dec 10 1k 20g
wrdata noise1.txt noise3.onoise_spectrum
noise v(sense2) vina2 dec 10 1k 20g
wrdata noise2.txt noise5.onoise_spectrum
noise v(sense3) vina3 dec 10 1k 20g
wrdata noise3.txt noise7.onoise_spectrum
noise v(sense4) vina4 dec 10 1k 20g
wrdata noise4.txt noise9.onoise_spectrum
noise v(sense5) vina5 dec 10 1k 20g
wrdata noise5.txt noise11.onoise_spectrum
noise v(sense6) vina6 dec 10 1k 20g
wrdata noise6.txt noise13.onoise_spectrum
noise v(sense7) vina7 dec 10 1k 20g
wrdata noise7.txt noise15.onoise_spectrum
noise v(sense8) vina8 dec 10 1k 20g
wrdata noise8.txt noise17.onoise_spectrum
noise v(sense9) vina9 dec 10 1k 20g
wrdata noise9.txt noise19.onoise_spectrum
noise v(sense10) vina10 dec 10 1k 20g
wrdata noise10.txt noise21.onoise_spectrum
noise v(sense11) vina11 dec 10 1k 20g
wrdata noise11.txt noise23.onoise_spectrum
noise v(sense12) vina12 dec 10 1k 20g
wrdata noise12.txt noise25.onoise_spectrum
noise v(sense13) vina13 dec 10 1k 20g
wrdata noise13.txt noise27.onoise_spectrum
noise v(sense14) vina14 dec 10 1k 20g
wrdata noise14.txt noise29.onoise_spectrum
noise v(sense15) vina15 dec 10 1k 20g
wrdata noise15.txt noise31.onoise_spectrum
noise v(sense16) vina16 dec 10 1k 20g
wrdata noise16.txt noise33.onoise_spectrum
noise v(sense17) vina17 dec 10 1k 20g
wrdata noise17.txt noise35.onoise_spectrum
noise v(sense18) vina18 dec 10 1k 20g
wrdata noise18.txt noise37.onoise_spectrum
noise v(sense19) vina19 dec 10 1k 20g
wrdata noise19.txt noise39.onoise_spectrum
noise v(sense20) vina20 dec 10 1k 20g
wrdata noise20.txt noise41.onoise_spectrum
noise v(sense21) vina21 dec 10 1k 20g
wrdata noise21.txt noise43.onoise_spectrum
noise v(sense22) vina22 dec 10 1k 20g
wrdata noise22.txt noise45.onoise_spectrum
noise v(sense23) vina23 dec 10 1k 20g
wrdata noise23.txt noise47.onoise_spectrum
noise v(sense24) vina24 dec 10 1k 20g
wrdata noise24.txt noise49.onoise_spectrum
noise v(sense25) vina25 dec 10 1k 20g
wrdata noise25.txt noise51.onoise_spectrum
noise v(sense26) vina26 dec 10 1k 20g
wrdata noise26.txt noise53.onoise_spectrum
noise v(sense27) vina27 dec 10 1k 20g
wrdata noise27.txt noise55.onoise_spectrum
noise v(sense28) vina28 dec 10 1k 20g
wrdata noise28.txt noise57.onoise_spectrum
noise v(sense29) vina29 dec 10 1k 20g
wrdata noise29.txt noise59.onoise_spectrum
noise v(sense30) vina30 dec 10 1k 20g
wrdata noise30.txt noise61.onoise_spectrum
noise v(sense31) vina31 dec 10 1k 20g
wrdata noise31.txt noise63.onoise_spectrum
.endc
.end
