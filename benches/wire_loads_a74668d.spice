* pg_integrator wire loads to vss, as extracted from the first drawn core
* added before .ends of the schematic netlist by make
* virtual grounds
cwire1 virtualp vss 270.5f
cwire2 virtualn vss 277.8f
* outputs
cwire3 outp vss 588.3f
cwire4 outn vss 642.2f
* OTA tail and fold nodes
cwire5 x14.tail vss 323.7f
cwire6 x14.foldp vss 157.2f
cwire7 x14.foldn vss 162.5f
* CMFB control, refresh plates
cwire8 control vss 165.9f
cwire9 refreshp vss 112.1f
cwire10 refreshn vss 110.6f
cwire11 refreshtopp vss 113.6f
cwire12 refreshtopn vss 113.7f
* C_eq plates
cwire13 eqp vss 937.2f
cwire14 eqn vss 959.8f
* range plates
cwire15 rangep vss 390.1f
cwire16 rangen vss 390.7f
* hold nets
cwire17 heldp vss 166.4f
cwire18 heldn vss 167.9f
cwire19 held0p vss 42.6f
cwire20 held0n vss 42.9f
cwire21 held1p vss 80.6f
cwire22 held1n vss 79.9f
cwire23 bottom0p vss 34.5f
cwire24 bottom0n vss 35.1f
cwire25 bottom1p vss 63.3f
cwire26 bottom1n vss 63.6f
* bootstrap gates and plates of the switches on the outputs
cwire27 gatetrackp vss 42.3f
cwire28 gatetrackn vss 44.3f
cwire29 gatetrack0p vss 38.7f
cwire30 gatetrack0n vss 38.4f
cwire31 gatetrack1p vss 60.2f
cwire32 gatetrack1n vss 58.5f
cwire33 gaterefreshp vss 45.1f
cwire34 gaterefreshn vss 52.1f
cwire35 gateshort vss 32.9f
cwire36 x15.bottom vss 18.2f
cwire37 x16.bottom vss 18.1f
cwire38 x19.bottom vss 18.4f
cwire39 x20.bottom vss 18.2f
cwire40 x21.bottom vss 18.0f
cwire41 x22.bottom vss 18.0f
cwire42 x23.bottom vss 18.5f
cwire43 x24.bottom vss 17.7f
cwire44 x25.bottom vss 18.1f
