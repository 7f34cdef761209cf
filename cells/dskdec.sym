v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

B 4 -60 -120 60 1160 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout}
T {vdd} -55 -105 0 0 0.15 0.15 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vss dir=inout}
T {vss} -55 -85 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=dsk0 dir=inout}
T {dsk0} -55 -65 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=dsk1 dir=inout}
T {dsk1} -55 -45 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=dsk2 dir=inout}
T {dsk2} -55 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=dsk3 dir=inout}
T {dsk3} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=dsk4 dir=inout}
T {dsk4} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=dsk5 dir=inout}
T {dsk5} -55 35 0 0 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=therm1 dir=inout}
T {therm1} 55 -105 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=therm2 dir=inout}
T {therm2} 55 -85 0 1 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=therm3 dir=inout}
T {therm3} 55 -65 0 1 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=therm4 dir=inout}
T {therm4} 55 -45 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=therm5 dir=inout}
T {therm5} 55 -25 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=therm6 dir=inout}
T {therm6} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=therm7 dir=inout}
T {therm7} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=therm8 dir=inout}
T {therm8} 55 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=therm9 dir=inout}
T {therm9} 55 55 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=therm10 dir=inout}
T {therm10} 55 75 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=therm11 dir=inout}
T {therm11} 55 95 0 1 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=therm12 dir=inout}
T {therm12} 55 115 0 1 0.15 0.15 {}
B 5 57.5 137.5 62.5 142.5 {name=therm13 dir=inout}
T {therm13} 55 135 0 1 0.15 0.15 {}
B 5 57.5 157.5 62.5 162.5 {name=therm14 dir=inout}
T {therm14} 55 155 0 1 0.15 0.15 {}
B 5 57.5 177.5 62.5 182.5 {name=therm15 dir=inout}
T {therm15} 55 175 0 1 0.15 0.15 {}
B 5 57.5 197.5 62.5 202.5 {name=therm16 dir=inout}
T {therm16} 55 195 0 1 0.15 0.15 {}
B 5 57.5 217.5 62.5 222.5 {name=therm17 dir=inout}
T {therm17} 55 215 0 1 0.15 0.15 {}
B 5 57.5 237.5 62.5 242.5 {name=therm18 dir=inout}
T {therm18} 55 235 0 1 0.15 0.15 {}
B 5 57.5 257.5 62.5 262.5 {name=therm19 dir=inout}
T {therm19} 55 255 0 1 0.15 0.15 {}
B 5 57.5 277.5 62.5 282.5 {name=therm20 dir=inout}
T {therm20} 55 275 0 1 0.15 0.15 {}
B 5 57.5 297.5 62.5 302.5 {name=therm21 dir=inout}
T {therm21} 55 295 0 1 0.15 0.15 {}
B 5 57.5 317.5 62.5 322.5 {name=therm22 dir=inout}
T {therm22} 55 315 0 1 0.15 0.15 {}
B 5 57.5 337.5 62.5 342.5 {name=therm23 dir=inout}
T {therm23} 55 335 0 1 0.15 0.15 {}
B 5 57.5 357.5 62.5 362.5 {name=therm24 dir=inout}
T {therm24} 55 355 0 1 0.15 0.15 {}
B 5 57.5 377.5 62.5 382.5 {name=therm25 dir=inout}
T {therm25} 55 375 0 1 0.15 0.15 {}
B 5 57.5 397.5 62.5 402.5 {name=therm26 dir=inout}
T {therm26} 55 395 0 1 0.15 0.15 {}
B 5 57.5 417.5 62.5 422.5 {name=therm27 dir=inout}
T {therm27} 55 415 0 1 0.15 0.15 {}
B 5 57.5 437.5 62.5 442.5 {name=therm28 dir=inout}
T {therm28} 55 435 0 1 0.15 0.15 {}
B 5 57.5 457.5 62.5 462.5 {name=therm29 dir=inout}
T {therm29} 55 455 0 1 0.15 0.15 {}
B 5 57.5 477.5 62.5 482.5 {name=therm30 dir=inout}
T {therm30} 55 475 0 1 0.15 0.15 {}
B 5 57.5 497.5 62.5 502.5 {name=therm31 dir=inout}
T {therm31} 55 495 0 1 0.15 0.15 {}
B 5 57.5 517.5 62.5 522.5 {name=therm32 dir=inout}
T {therm32} 55 515 0 1 0.15 0.15 {}
B 5 57.5 537.5 62.5 542.5 {name=therm33 dir=inout}
T {therm33} 55 535 0 1 0.15 0.15 {}
B 5 57.5 557.5 62.5 562.5 {name=therm34 dir=inout}
T {therm34} 55 555 0 1 0.15 0.15 {}
B 5 57.5 577.5 62.5 582.5 {name=therm35 dir=inout}
T {therm35} 55 575 0 1 0.15 0.15 {}
B 5 57.5 597.5 62.5 602.5 {name=therm36 dir=inout}
T {therm36} 55 595 0 1 0.15 0.15 {}
B 5 57.5 617.5 62.5 622.5 {name=therm37 dir=inout}
T {therm37} 55 615 0 1 0.15 0.15 {}
B 5 57.5 637.5 62.5 642.5 {name=therm38 dir=inout}
T {therm38} 55 635 0 1 0.15 0.15 {}
B 5 57.5 657.5 62.5 662.5 {name=therm39 dir=inout}
T {therm39} 55 655 0 1 0.15 0.15 {}
B 5 57.5 677.5 62.5 682.5 {name=therm40 dir=inout}
T {therm40} 55 675 0 1 0.15 0.15 {}
B 5 57.5 697.5 62.5 702.5 {name=therm41 dir=inout}
T {therm41} 55 695 0 1 0.15 0.15 {}
B 5 57.5 717.5 62.5 722.5 {name=therm42 dir=inout}
T {therm42} 55 715 0 1 0.15 0.15 {}
B 5 57.5 737.5 62.5 742.5 {name=therm43 dir=inout}
T {therm43} 55 735 0 1 0.15 0.15 {}
B 5 57.5 757.5 62.5 762.5 {name=therm44 dir=inout}
T {therm44} 55 755 0 1 0.15 0.15 {}
B 5 57.5 777.5 62.5 782.5 {name=therm45 dir=inout}
T {therm45} 55 775 0 1 0.15 0.15 {}
B 5 57.5 797.5 62.5 802.5 {name=therm46 dir=inout}
T {therm46} 55 795 0 1 0.15 0.15 {}
B 5 57.5 817.5 62.5 822.5 {name=therm47 dir=inout}
T {therm47} 55 815 0 1 0.15 0.15 {}
B 5 57.5 837.5 62.5 842.5 {name=therm48 dir=inout}
T {therm48} 55 835 0 1 0.15 0.15 {}
B 5 57.5 857.5 62.5 862.5 {name=therm49 dir=inout}
T {therm49} 55 855 0 1 0.15 0.15 {}
B 5 57.5 877.5 62.5 882.5 {name=therm50 dir=inout}
T {therm50} 55 875 0 1 0.15 0.15 {}
B 5 57.5 897.5 62.5 902.5 {name=therm51 dir=inout}
T {therm51} 55 895 0 1 0.15 0.15 {}
B 5 57.5 917.5 62.5 922.5 {name=therm52 dir=inout}
T {therm52} 55 915 0 1 0.15 0.15 {}
B 5 57.5 937.5 62.5 942.5 {name=therm53 dir=inout}
T {therm53} 55 935 0 1 0.15 0.15 {}
B 5 57.5 957.5 62.5 962.5 {name=therm54 dir=inout}
T {therm54} 55 955 0 1 0.15 0.15 {}
B 5 57.5 977.5 62.5 982.5 {name=therm55 dir=inout}
T {therm55} 55 975 0 1 0.15 0.15 {}
B 5 57.5 997.5 62.5 1002.5 {name=therm56 dir=inout}
T {therm56} 55 995 0 1 0.15 0.15 {}
B 5 57.5 1017.5 62.5 1022.5 {name=therm57 dir=inout}
T {therm57} 55 1015 0 1 0.15 0.15 {}
B 5 57.5 1037.5 62.5 1042.5 {name=therm58 dir=inout}
T {therm58} 55 1035 0 1 0.15 0.15 {}
B 5 57.5 1057.5 62.5 1062.5 {name=therm59 dir=inout}
T {therm59} 55 1055 0 1 0.15 0.15 {}
B 5 57.5 1077.5 62.5 1082.5 {name=therm60 dir=inout}
T {therm60} 55 1075 0 1 0.15 0.15 {}
B 5 57.5 1097.5 62.5 1102.5 {name=therm61 dir=inout}
T {therm61} 55 1095 0 1 0.15 0.15 {}
B 5 57.5 1117.5 62.5 1122.5 {name=therm62 dir=inout}
T {therm62} 55 1115 0 1 0.15 0.15 {}
B 5 57.5 1137.5 62.5 1142.5 {name=therm63 dir=inout}
T {therm63} 55 1135 0 1 0.15 0.15 {}
T {@symname} -25 1165 0 0 0.2 0.2 {}
T {@name} -25 -140 0 0 0.2 0.2 {}
