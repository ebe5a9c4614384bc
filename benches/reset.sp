Havlic reset from full scale

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* Draw 1.0 uA out of the iref pin through a 1 GOhm sink.
isink iref 0 dc 1u
rsink iref 0 1g

* pump, reset and read select
vpump pump_in 0 pwl(
+ 0 0
+ 6500n 0 6500.1n {vddl} 6510n {vddl} 6510.1n 0
+ 6550n 0 6550.1n {vddl} 6560n {vddl} 6560.1n 0
+ 6600n 0 6600.1n {vddl} 6610n {vddl} 6610.1n 0
+ 6650n 0 6650.1n {vddl} 6660n {vddl} 6660.1n 0
+ 6700n 0 6700.1n {vddl} 6710n {vddl} 6710.1n 0
+ 6750n 0 6750.1n {vddl} 6760n {vddl} 6760.1n 0
+ 6800n 0 6800.1n {vddl} 6810n {vddl} 6810.1n 0
+ 6850n 0 6850.1n {vddl} 6860n {vddl} 6860.1n 0
+ 6900n 0 6900.1n {vddl} 6910n {vddl} 6910.1n 0
+ 6950n 0 6950.1n {vddl} 6960n {vddl} 6960.1n 0
+ 7000n 0 7000.1n {vddl} 7010n {vddl} 7010.1n 0
+ 7050n 0 7050.1n {vddl} 7060n {vddl} 7060.1n 0
+ 7100n 0 7100.1n {vddl} 7110n {vddl} 7110.1n 0
+ 7150n 0 7150.1n {vddl} 7160n {vddl} 7160.1n 0
+ 7200n 0 7200.1n {vddl} 7210n {vddl} 7210.1n 0
+ 7250n 0 7250.1n {vddl} 7260n {vddl} 7260.1n 0
+ 7300n 0 7300.1n {vddl} 7310n {vddl} 7310.1n 0
+ 7350n 0 7350.1n {vddl} 7360n {vddl} 7360.1n 0
+ 7400n 0 7400.1n {vddl} 7410n {vddl} 7410.1n 0
+ 7450n 0 7450.1n {vddl} 7460n {vddl} 7460.1n 0
+ 7500n 0 7500.1n {vddl} 7510n {vddl} 7510.1n 0
+ 7550n 0 7550.1n {vddl} 7560n {vddl} 7560.1n 0
+ 7600n 0 7600.1n {vddl} 7610n {vddl} 7610.1n 0
+ 7650n 0 7650.1n {vddl} 7660n {vddl} 7660.1n 0
+ 7700n 0 7700.1n {vddl} 7710n {vddl} 7710.1n 0
+ 7750n 0 7750.1n {vddl} 7760n {vddl} 7760.1n 0
+ 7800n 0 7800.1n {vddl} 7810n {vddl} 7810.1n 0
+ 7850n 0 7850.1n {vddl} 7860n {vddl} 7860.1n 0
+ 7900n 0 7900.1n {vddl} 7910n {vddl} 7910.1n 0
+ 7950n 0 7950.1n {vddl} 7960n {vddl} 7960.1n 0
+ 8000n 0 8000.1n {vddl} 8010n {vddl} 8010.1n 0
+ 8050n 0 8050.1n {vddl} 8060n {vddl} 8060.1n 0
+ 8100n 0 8100.1n {vddl} 8110n {vddl} 8110.1n 0
+ 8150n 0 8150.1n {vddl} 8160n {vddl} 8160.1n 0
+ 8200n 0 8200.1n {vddl} 8210n {vddl} 8210.1n 0
+ 8250n 0 8250.1n {vddl} 8260n {vddl} 8260.1n 0
+ 8300n 0 8300.1n {vddl} 8310n {vddl} 8310.1n 0
+ 8350n 0 8350.1n {vddl} 8360n {vddl} 8360.1n 0
+ 8400n 0 8400.1n {vddl} 8410n {vddl} 8410.1n 0
+ 8450n 0 8450.1n {vddl} 8460n {vddl} 8460.1n 0
+ 8500n 0 8500.1n {vddl} 8510n {vddl} 8510.1n 0
+ 8550n 0 8550.1n {vddl} 8560n {vddl} 8560.1n 0
+ 8600n 0 8600.1n {vddl} 8610n {vddl} 8610.1n 0
+ 8650n 0 8650.1n {vddl} 8660n {vddl} 8660.1n 0
+ 8700n 0 8700.1n {vddl} 8710n {vddl} 8710.1n 0
+ 8750n 0 8750.1n {vddl} 8760n {vddl} 8760.1n 0
+ 8800n 0 8800.1n {vddl} 8810n {vddl} 8810.1n 0
+ 8850n 0 8850.1n {vddl} 8860n {vddl} 8860.1n 0
+ 8900n 0 8900.1n {vddl} 8910n {vddl} 8910.1n 0
+ 8950n 0 8950.1n {vddl} 8960n {vddl} 8960.1n 0
+ 9000n 0 9000.1n {vddl} 9010n {vddl} 9010.1n 0
+ 9050n 0 9050.1n {vddl} 9060n {vddl} 9060.1n 0
+ 9100n 0 9100.1n {vddl} 9110n {vddl} 9110.1n 0
+ 9150n 0 9150.1n {vddl} 9160n {vddl} 9160.1n 0
+ 9200n 0 9200.1n {vddl} 9210n {vddl} 9210.1n 0
+ 9250n 0 9250.1n {vddl} 9260n {vddl} 9260.1n 0
+ 9300n 0 9300.1n {vddl} 9310n {vddl} 9310.1n 0
+ 9350n 0 9350.1n {vddl} 9360n {vddl} 9360.1n 0
+ 9400n 0 9400.1n {vddl} 9410n {vddl} 9410.1n 0
+ 9450n 0 9450.1n {vddl} 9460n {vddl} 9460.1n 0
+ 9500n 0 9500.1n {vddl} 9510n {vddl} 9510.1n 0
+ 9550n 0 9550.1n {vddl} 9560n {vddl} 9560.1n 0
+ 9600n 0 9600.1n {vddl} 9610n {vddl} 9610.1n 0
+ 9650n 0 9650.1n {vddl} 9660n {vddl} 9660.1n 0
+ 9700n 0 9700.1n {vddl} 9710n {vddl} 9710.1n 0
+ 9750n 0 9750.1n {vddl} 9760n {vddl} 9760.1n 0
+ 9800n 0 9800.1n {vddl} 9810n {vddl} 9810.1n 0
+ 9850n 0 9850.1n {vddl} 9860n {vddl} 9860.1n 0
+ 9900n 0 9900.1n {vddl} 9910n {vddl} 9910.1n 0
+ 9950n 0 9950.1n {vddl} 9960n {vddl} 9960.1n 0
+ 10000n 0 10000.1n {vddl} 10010n {vddl} 10010.1n 0
+ 10050n 0 10050.1n {vddl} 10060n {vddl} 10060.1n 0
+ 10100n 0 10100.1n {vddl} 10110n {vddl} 10110.1n 0
+ 10150n 0 10150.1n {vddl} 10160n {vddl} 10160.1n 0
+ 10200n 0 10200.1n {vddl} 10210n {vddl} 10210.1n 0
+ 10250n 0 10250.1n {vddl} 10260n {vddl} 10260.1n 0
+ 10300n 0 10300.1n {vddl} 10310n {vddl} 10310.1n 0
+ 10350n 0 10350.1n {vddl} 10360n {vddl} 10360.1n 0
+ 10400n 0 10400.1n {vddl} 10410n {vddl} 10410.1n 0
+ 10450n 0 10450.1n {vddl} 10460n {vddl} 10460.1n 0
+ 10500n 0 10500.1n {vddl} 10510n {vddl} 10510.1n 0
+ 10550n 0 10550.1n {vddl} 10560n {vddl} 10560.1n 0
+ 10600n 0 10600.1n {vddl} 10610n {vddl} 10610.1n 0
+ 10650n 0 10650.1n {vddl} 10660n {vddl} 10660.1n 0
+ 10700n 0 10700.1n {vddl} 10710n {vddl} 10710.1n 0
+ 10750n 0 10750.1n {vddl} 10760n {vddl} 10760.1n 0
+ 10800n 0 10800.1n {vddl} 10810n {vddl} 10810.1n 0
+ 10850n 0 10850.1n {vddl} 10860n {vddl} 10860.1n 0
+ 10900n 0 10900.1n {vddl} 10910n {vddl} 10910.1n 0
+ 10950n 0 10950.1n {vddl} 10960n {vddl} 10960.1n 0
+ 11000n 0 11000.1n {vddl} 11010n {vddl} 11010.1n 0
+ 11050n 0 11050.1n {vddl} 11060n {vddl} 11060.1n 0
+ 11100n 0 11100.1n {vddl} 11110n {vddl} 11110.1n 0
+ 11150n 0 11150.1n {vddl} 11160n {vddl} 11160.1n 0
+ 11200n 0 11200.1n {vddl} 11210n {vddl} 11210.1n 0
+ 11250n 0 11250.1n {vddl} 11260n {vddl} 11260.1n 0
+ 11300n 0 11300.1n {vddl} 11310n {vddl} 11310.1n 0
+ 11350n 0 11350.1n {vddl} 11360n {vddl} 11360.1n 0
+ 11400n 0 11400.1n {vddl} 11410n {vddl} 11410.1n 0
+ 11450n 0 11450.1n {vddl} 11460n {vddl} 11460.1n 0
+ 18500n 0 18500.1n {vddl} 18510n {vddl} 18510.1n 0
+ 18550n 0 18550.1n {vddl} 18560n {vddl} 18560.1n 0
+ 18600n 0 18600.1n {vddl} 18610n {vddl} 18610.1n 0
+ 18650n 0 18650.1n {vddl} 18660n {vddl} 18660.1n 0
+ 18700n 0 18700.1n {vddl} 18710n {vddl} 18710.1n 0
+ 18750n 0 18750.1n {vddl} 18760n {vddl} 18760.1n 0
+ 18800n 0 18800.1n {vddl} 18810n {vddl} 18810.1n 0
+ 18850n 0 18850.1n {vddl} 18860n {vddl} 18860.1n 0
+ 18900n 0 18900.1n {vddl} 18910n {vddl} 18910.1n 0
+ 18950n 0 18950.1n {vddl} 18960n {vddl} 18960.1n 0
+ 19000n 0 19000.1n {vddl} 19010n {vddl} 19010.1n 0
+ 19050n 0 19050.1n {vddl} 19060n {vddl} 19060.1n 0
+ 19100n 0 19100.1n {vddl} 19110n {vddl} 19110.1n 0
+ 19150n 0 19150.1n {vddl} 19160n {vddl} 19160.1n 0
+ 19200n 0 19200.1n {vddl} 19210n {vddl} 19210.1n 0
+ 19250n 0 19250.1n {vddl} 19260n {vddl} 19260.1n 0
+ 19300n 0 19300.1n {vddl} 19310n {vddl} 19310.1n 0
+ 19350n 0 19350.1n {vddl} 19360n {vddl} 19360.1n 0
+ 19400n 0 19400.1n {vddl} 19410n {vddl} 19410.1n 0
+ 19450n 0 19450.1n {vddl} 19460n {vddl} 19460.1n 0
+ 19500n 0 19500.1n {vddl} 19510n {vddl} 19510.1n 0
+ 19550n 0 19550.1n {vddl} 19560n {vddl} 19560.1n 0
+ 19600n 0 19600.1n {vddl} 19610n {vddl} 19610.1n 0
+ 19650n 0 19650.1n {vddl} 19660n {vddl} 19660.1n 0
+ 19700n 0 19700.1n {vddl} 19710n {vddl} 19710.1n 0
+ 19750n 0 19750.1n {vddl} 19760n {vddl} 19760.1n 0
+ 19800n 0 19800.1n {vddl} 19810n {vddl} 19810.1n 0
+ 19850n 0 19850.1n {vddl} 19860n {vddl} 19860.1n 0
+ 19900n 0 19900.1n {vddl} 19910n {vddl} 19910.1n 0
+ 19950n 0 19950.1n {vddl} 19960n {vddl} 19960.1n 0
+ 20000n 0 20000.1n {vddl} 20010n {vddl} 20010.1n 0
+ 20050n 0 20050.1n {vddl} 20060n {vddl} 20060.1n 0
+ 20100n 0 20100.1n {vddl} 20110n {vddl} 20110.1n 0
+ 20150n 0 20150.1n {vddl} 20160n {vddl} 20160.1n 0
+ 20200n 0 20200.1n {vddl} 20210n {vddl} 20210.1n 0
+ 20250n 0 20250.1n {vddl} 20260n {vddl} 20260.1n 0
+ 20300n 0 20300.1n {vddl} 20310n {vddl} 20310.1n 0
+ 20350n 0 20350.1n {vddl} 20360n {vddl} 20360.1n 0
+ 20400n 0 20400.1n {vddl} 20410n {vddl} 20410.1n 0
+ 20450n 0 20450.1n {vddl} 20460n {vddl} 20460.1n 0
+ 20500n 0 20500.1n {vddl} 20510n {vddl} 20510.1n 0
+ 20550n 0 20550.1n {vddl} 20560n {vddl} 20560.1n 0
+ 20600n 0 20600.1n {vddl} 20610n {vddl} 20610.1n 0
+ 20650n 0 20650.1n {vddl} 20660n {vddl} 20660.1n 0
+ 20700n 0 20700.1n {vddl} 20710n {vddl} 20710.1n 0
+ 20750n 0 20750.1n {vddl} 20760n {vddl} 20760.1n 0
+ 20800n 0 20800.1n {vddl} 20810n {vddl} 20810.1n 0
+ 20850n 0 20850.1n {vddl} 20860n {vddl} 20860.1n 0
+ 20900n 0 20900.1n {vddl} 20910n {vddl} 20910.1n 0
+ 20950n 0 20950.1n {vddl} 20960n {vddl} 20960.1n 0
+ 21000n 0 21000.1n {vddl} 21010n {vddl} 21010.1n 0
+ 21050n 0 21050.1n {vddl} 21060n {vddl} 21060.1n 0
+ 21100n 0 21100.1n {vddl} 21110n {vddl} 21110.1n 0
+ 21150n 0 21150.1n {vddl} 21160n {vddl} 21160.1n 0
+ 21200n 0 21200.1n {vddl} 21210n {vddl} 21210.1n 0
+ 21250n 0 21250.1n {vddl} 21260n {vddl} 21260.1n 0
+ 21300n 0 21300.1n {vddl} 21310n {vddl} 21310.1n 0
+ 21350n 0 21350.1n {vddl} 21360n {vddl} 21360.1n 0
+ 21400n 0 21400.1n {vddl} 21410n {vddl} 21410.1n 0
+ 21450n 0 21450.1n {vddl} 21460n {vddl} 21460.1n 0
+ 21500n 0 21500.1n {vddl} 21510n {vddl} 21510.1n 0
+ 21550n 0 21550.1n {vddl} 21560n {vddl} 21560.1n 0
+ 21600n 0 21600.1n {vddl} 21610n {vddl} 21610.1n 0
+ 21650n 0 21650.1n {vddl} 21660n {vddl} 21660.1n 0
+ 21700n 0 21700.1n {vddl} 21710n {vddl} 21710.1n 0
+ 21750n 0 21750.1n {vddl} 21760n {vddl} 21760.1n 0
+ 21800n 0 21800.1n {vddl} 21810n {vddl} 21810.1n 0
+ 21850n 0 21850.1n {vddl} 21860n {vddl} 21860.1n 0
+ 21900n 0 21900.1n {vddl} 21910n {vddl} 21910.1n 0
+ 21950n 0 21950.1n {vddl} 21960n {vddl} 21960.1n 0
+ 22000n 0 22000.1n {vddl} 22010n {vddl} 22010.1n 0
+ 22050n 0 22050.1n {vddl} 22060n {vddl} 22060.1n 0
+ 22100n 0 22100.1n {vddl} 22110n {vddl} 22110.1n 0
+ 22150n 0 22150.1n {vddl} 22160n {vddl} 22160.1n 0
+ 22200n 0 22200.1n {vddl} 22210n {vddl} 22210.1n 0
+ 22250n 0 22250.1n {vddl} 22260n {vddl} 22260.1n 0
+ 22300n 0 22300.1n {vddl} 22310n {vddl} 22310.1n 0
+ 22350n 0 22350.1n {vddl} 22360n {vddl} 22360.1n 0
+ 22400n 0 22400.1n {vddl} 22410n {vddl} 22410.1n 0
+ 22450n 0 22450.1n {vddl} 22460n {vddl} 22460.1n 0
+ 22500n 0 22500.1n {vddl} 22510n {vddl} 22510.1n 0
+ 22550n 0 22550.1n {vddl} 22560n {vddl} 22560.1n 0
+ 22600n 0 22600.1n {vddl} 22610n {vddl} 22610.1n 0
+ 22650n 0 22650.1n {vddl} 22660n {vddl} 22660.1n 0
+ 22700n 0 22700.1n {vddl} 22710n {vddl} 22710.1n 0
+ 22750n 0 22750.1n {vddl} 22760n {vddl} 22760.1n 0
+ 22800n 0 22800.1n {vddl} 22810n {vddl} 22810.1n 0
+ 22850n 0 22850.1n {vddl} 22860n {vddl} 22860.1n 0
+ 22900n 0 22900.1n {vddl} 22910n {vddl} 22910.1n 0
+ 22950n 0 22950.1n {vddl} 22960n {vddl} 22960.1n 0
+ 23000n 0 23000.1n {vddl} 23010n {vddl} 23010.1n 0
+ 23050n 0 23050.1n {vddl} 23060n {vddl} 23060.1n 0
+ 23100n 0 23100.1n {vddl} 23110n {vddl} 23110.1n 0
+ 23150n 0 23150.1n {vddl} 23160n {vddl} 23160.1n 0
+ 23200n 0 23200.1n {vddl} 23210n {vddl} 23210.1n 0
+ 23250n 0 23250.1n {vddl} 23260n {vddl} 23260.1n 0
+ 23300n 0 23300.1n {vddl} 23310n {vddl} 23310.1n 0
+ 23350n 0 23350.1n {vddl} 23360n {vddl} 23360.1n 0
+ 23400n 0 23400.1n {vddl} 23410n {vddl} 23410.1n 0
+ 23450n 0 23450.1n {vddl} 23460n {vddl} 23460.1n 0
+ 23500n 0 23500.1n {vddl} 23510n {vddl} 23510.1n 0
+ 23550n 0 23550.1n {vddl} 23560n {vddl} 23560.1n 0
+ 23600n 0 23600.1n {vddl} 23610n {vddl} 23610.1n 0
+ 23650n 0 23650.1n {vddl} 23660n {vddl} 23660.1n 0
+ 23700n 0 23700.1n {vddl} 23710n {vddl} 23710.1n 0
+ 23750n 0 23750.1n {vddl} 23760n {vddl} 23760.1n 0
+ 23800n 0 23800.1n {vddl} 23810n {vddl} 23810.1n 0
+ 23850n 0 23850.1n {vddl} 23860n {vddl} 23860.1n 0
+ 23900n 0 23900.1n {vddl} 23910n {vddl} 23910.1n 0
+ 23950n 0 23950.1n {vddl} 23960n {vddl} 23960.1n 0
+ 24000n 0 24000.1n {vddl} 24010n {vddl} 24010.1n 0
+ 24050n 0 24050.1n {vddl} 24060n {vddl} 24060.1n 0
+ 24100n 0 24100.1n {vddl} 24110n {vddl} 24110.1n 0
+ 24150n 0 24150.1n {vddl} 24160n {vddl} 24160.1n 0
+ 24200n 0 24200.1n {vddl} 24210n {vddl} 24210.1n 0
+ 24250n 0 24250.1n {vddl} 24260n {vddl} 24260.1n 0
+ 24300n 0 24300.1n {vddl} 24310n {vddl} 24310.1n 0
+ 24350n 0 24350.1n {vddl} 24360n {vddl} 24360.1n 0
+ 24400n 0 24400.1n {vddl} 24410n {vddl} 24410.1n 0
+ 24450n 0 24450.1n {vddl} 24460n {vddl} 24460.1n 0
+ 24500n 0 24500.1n {vddl} 24510n {vddl} 24510.1n 0
+ 24550n 0 24550.1n {vddl} 24560n {vddl} 24560.1n 0
+ 24600n 0 24600.1n {vddl} 24610n {vddl} 24610.1n 0
+ 24650n 0 24650.1n {vddl} 24660n {vddl} 24660.1n 0
+ 24700n 0 24700.1n {vddl} 24710n {vddl} 24710.1n 0)
vrst rst_in 0 pwl(0 {vddl} 5u {vddl} 5.0001u 0 12u 0 12.0001u {vddl} 17u {vddl} 17.0001u 0 25u 0 25.0001u {vddl} 30u {vddl} 30.0001u 0)
vrdsel rdsel_in 0 dc {vddl}

* trim code
vtrim0 trim0_in 0 dc 0
vtrim1 trim1_in 0 dc 0
vtrim2 trim2_in 0 dc 0
vtrim3 trim3_in 0 dc {vddl}

* kit buffers on vddl
xbpump pump pump_in vddl 0 sg13g2_buf_1
xbrst rst rst_in vddl 0 sg13g2_buf_1
xbrdsel rdsel rdsel_in vddl 0 sg13g2_buf_1
xbtrim0 trim0 trim0_in vddl 0 sg13g2_buf_1
xbtrim1 trim1 trim1_in vddl 0 sg13g2_buf_1
xbtrim2 trim2 trim2_in vddl 0 sg13g2_buf_1
xbtrim3 trim3 trim3_in vddl 0 sg13g2_buf_1

* level shifters
xlpump pump pump_h pump_hb vdd vddl 0 havlic_ls_up
xlrst rst rst_h rst_hb vdd vddl 0 havlic_ls_up
xlrdsel rdsel rdsel_h rdsel_hb vdd vddl 0 havlic_ls_up
xltrim0 trim0 trim_h0 trim_hb0 vdd vddl 0 havlic_ls_up
xltrim1 trim1 trim_h1 trim_hb1 vdd vddl 0 havlic_ls_up
xltrim2 trim2 trim_h2 trim_hb2 vdd vddl 0 havlic_ls_up
xltrim3 trim3 trim_h3 trim_hb3 vdd vddl 0 havlic_ls_up

* counter blocks
xbias vbp iq isense vcas vrst vdd 0 havlic_bias
xcore int iref vbp vcas vrst pump_h pump_hb rst_h trim_h0 trim_h1 trim_h2 trim_h3 trim_hb0 trim_hb1 trim_hb2 trim_hb3 vdd 0 havlic_core
xbuffer int out vbp rdsel_h rdsel_hb vdd 0 havlic_buffer

* Load iq and isense with the NMOS diodes that quench and one-shot hold.
xquench_diode iq iq 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_diode isense isense 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* column line
cline out 0 2p

.control
set num_threads=1
save v(out) v(int) v(iref)
tran 2n 31.2u

* Read out 1 us after each reset: from empty, from full scale, past full scale.
let empty = -1
let full = -1
let past = -1
let peak = -1
meas tran empty find v(out) at=6u
meas tran full find v(out) at=18u
meas tran past find v(out) at=31u
meas tran peak find v(int) at=24.9u
if empty < 0 or full < 0 or past < 0 or peak < 0
  echo "error: a measure of out failed"
else
  let error_full = abs(full - empty)
  let error_past = abs(past - empty)
  let reset_error_step = error_full / 0.015
  if error_past > error_full
    let reset_error_step = error_past / 0.015
  end
  echo "int_past_full_scale = $&peak"
  echo "reset_error_step = $&reset_error_step"
end

* Report the pin current.
let iref_volts = -1
meas tran iref_volts find v(iref) at=31u
if iref_volts < 0
  echo "error: the measure of iref failed"
else
  let iref_ua = (1e-6 + iref_volts / 1e9) * 1e6
  echo "iref_ua = $&iref_ua"
end
.endc
.end
