* pg_integrator wire loads to vss, half of the first drawn core, the redraw's budget
* added before .ends of the schematic netlist by make
* virtual grounds
cwire1 virtualp vss 135.2f
cwire2 virtualn vss 138.9f
* outputs
cwire3 outp vss 294.1f
cwire4 outn vss 321.1f
* OTA tail and fold nodes
cwire5 x14.tail vss 161.8f
cwire6 x14.foldp vss 78.6f
cwire7 x14.foldn vss 81.2f
* CMFB control, refresh plates
cwire8 control vss 83.0f
cwire9 refreshp vss 56.0f
cwire10 refreshn vss 55.3f
cwire11 refreshtopp vss 56.8f
cwire12 refreshtopn vss 56.9f
* C_eq plates
cwire13 eqp vss 468.6f
cwire14 eqn vss 479.9f
* range plates
cwire15 rangep vss 195.1f
cwire16 rangen vss 195.3f
* hold nets
cwire17 heldp vss 83.2f
cwire18 heldn vss 84.0f
cwire19 held0p vss 21.3f
cwire20 held0n vss 21.4f
cwire21 held1p vss 40.3f
cwire22 held1n vss 40.0f
cwire23 bottom0p vss 17.2f
cwire24 bottom0n vss 17.6f
cwire25 bottom1p vss 31.6f
cwire26 bottom1n vss 31.8f
* bootstrap gates and plates of the switches on the outputs
cwire27 gatetrackp vss 21.1f
cwire28 gatetrackn vss 22.1f
cwire29 gatetrack0p vss 19.4f
cwire30 gatetrack0n vss 19.2f
cwire31 gatetrack1p vss 30.1f
cwire32 gatetrack1n vss 29.2f
cwire33 gaterefreshp vss 22.6f
cwire34 gaterefreshn vss 26.1f
cwire35 gateshort vss 16.4f
cwire36 x15.bottom vss 9.1f
cwire37 x16.bottom vss 9.1f
cwire38 x19.bottom vss 9.2f
cwire39 x20.bottom vss 9.1f
cwire40 x21.bottom vss 9.0f
cwire41 x22.bottom vss 9.0f
cwire42 x23.bottom vss 9.2f
cwire43 x24.bottom vss 8.8f
cwire44 x25.bottom vss 9.1f
