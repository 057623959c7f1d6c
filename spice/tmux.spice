.subckt jt_tmux ICOPY TESTOUT TEST ENV_EN ENV_H VDD VDDD VSS

* TEST LEVEL SHIFTER
xtinn test_b TEST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xtinp test_b TEST VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1
xtsn1 shift_tb TEST VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2        ; 146 uA against 27 uA pull-up, sf_cold 1.08/1.6 V
xtsn2 shift_t test_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xtsp1 shift_tb shift_t VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1    ; ratio 4.7 at sf_hot, the weakest case
xtsp2 shift_t shift_tb VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1

* Switch drivers
xthn test_h shift_tb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2        ; TEST to TEST_H 4.6 ns at ss_cold, 6.1 ns fall at ss_hot
xthp test_h shift_tb VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
xtbn test_hb shift_t VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xtbp test_hb shift_t VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2

* ENV_EN LEVEL SHIFTER
xeinn env_b ENV_EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xeinp env_b ENV_EN VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1
xesn1 shift_eb ENV_EN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xesn2 shift_e env_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xesp1 shift_eb shift_e VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xesp2 shift_e shift_eb VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xehn ENV_H shift_eb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        ; 0.7 ns rise, 2.1 ns fall into 20 fF at ss_hot
xehp ENV_H shift_eb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* TEST MUX
* The switches take their bodies from the source side, the nMOS in isolated
* p-wells. With the nMOS bodies on VSS both devices are nearly off around
* 0.6 V at ss_cold and 1.4 V (126 mV drop at 100 uA even at 640 um).
xon ICOPY test_h TESTOUT body_n sg13_hv_nmos w=560u l=0.45u ng=56   ; worst drop 37 mV at 100 uA, ss_cold 1.4 V (44 mV at 480 um)
xop ICOPY test_hb TESTOUT body_p sg13_hv_pmos w=560u l=0.4u ng=56
xdn ICOPY test_hb dummy dummy sg13_hv_nmos w=560u l=0.45u ng=56
xdp ICOPY test_h dummy ICOPY sg13_hv_pmos w=560u l=0.4u ng=56

* TESTOUT body switches
* TESTOUT can sit anywhere in its compliance range while it is open, so its
* switch bodies go to the rails when off to keep both junctions reversed.
xbn1 body_n test_h TESTOUT body_n sg13_hv_nmos w=1u l=0.45u ng=1
xbn2 body_n test_hb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xbp1 body_p test_hb ICOPY body_p sg13_hv_pmos w=1u l=0.4u ng=1
xbp2 body_p test_h VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* DUMMY LOAD
* A diode-connected nMOS moves about 0.13 V over 10 to 100 uA, close to the
* 0.6 V plus 1 kohm that TESTOUT sees. A resistor would move tenfold.
xdummy dummy dummy VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8        ; 0.60/0.68/0.73 V at 10/50/100 uA tt, 0.71 to 0.82 V ss_cold, 0.49 to 0.63 V ff_hot

* WIRE LOADS
xwi ICOPY VSS cparasitic c=20f
xwo TESTOUT VSS cparasitic c=20f
xwd dummy VSS cparasitic c=10f
xwh test_h VSS cparasitic c=10f
xwb test_hb VSS cparasitic c=10f
xwe ENV_H VSS cparasitic c=5f

.ends jt_tmux
