# Driver tail current above nominal

Every tail is the bias block's reference device scaled in width at l=0.5u, with 5u for each unit of 0.125 mA. The reference runs at Vds = Vgs (about 0.55 V), while the driver's sinks sit at about 0.9 to 1.2 V on the tap emitters, so channel-length modulation raises every unit by the same share. Operating points of the driver bench circuit at FFE off (schematic, transistors) give these supply currents, and the driver bench gives the launch swings beside them:

| corner | driver | each predriver | launch swing | swing at 16 mA |
|---|---|---|---|---|
| typ | 18.0 mA | 5.5 mA | 939 mVppd | 838 mVppd |
| fast | 19.4 mA | 5.7 mA | 865 mVppd | 718 mVppd |
| slow | 16.5 mA | 5.3 mA | 981 mVppd | 958 mVppd |
| slow_cold | 17.5 mA | 5.2 mA | 903 mVppd | |

The last column is the architecture's driver figure for the nominal 16 mA. The ratio between units is kept, because every sink of the driver sits on a tap emitter at nearly the same voltage, so the de-emphasis steps are not affected. The lane draws about 3 to 5 mA more than its power table shows. We left the widths as the bias rule gives them. A cascoded reference or a longer channel would bring the units back to 0.125 mA.

The units now carry 0.125 mA at typ, with the bias reference at the tails' drain voltage and the units behind steering switches (see the notes on tail currents at nominal and on the driver's steering switches).
