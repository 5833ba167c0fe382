# Design failures

Each entry is a failure met in simulation while the macro was built, with its cause and the fix that went in. Cell benches are named by their deck under `benches/`.

## Bias and enable (jali_bias)

| Failure | Cause | Fix |
|---|---|---|
| Tails 12% low (0.442 mA a unit instead of 0.5 mA) | A plain unit diode on NB sits at VDS 1.25 V while the tail sources sit near 0.5 V, and the 0.5 um device's output conductance sets the ratio. | NB comes from a unit replica under its own cascode on VC, and VC = NB + I R, so the replica's drain sits where the tails' do. |
| NB and VC took over 5 ns to settle | 0.5 mA into about 1.3 pF of tail gates, and a 100 uA reference slewing the mirror gate, is slower than 5 ns. | Capacitors precharged while EN is low are shared onto the mirror gate, NB and VC during a 2 ns window after EN rises. |
| Tail ripple of 5.3% with the first kick capacitors | Their plates stayed on VCC and GND and coupled ripple into NB and the mirror gate. | The kick capacitors are switched onto their nodes only during the window and are cut off afterwards. |
| Overshoot after the kick, recovering over 2 to 3 ns | Too much charge on the mirror gate and VC. | Kicks sized slightly low, so the branch current closes the gap, and a half-size dummy switch cancels channel charge when the window closes. |
| Tail current drifting for about 50 ns after enable | The reference leg's gate charge stepped the filtered node. | Filter capacitor raised to 4 pF with 12 kohm (same pole), copy device halved. |
| Mirror gate kicked when the hold ended | NS was a second PMOS mirror output with a series switch. | NS comes from a switched resistor into its own unit diode. |
| START took 1.5 ns to return after EN fell | The EN inverters were loaded by the kick drivers. | Separate, larger buffers. START now returns in 0.6 to 0.72 ns. |
| NS short of 0.5 mA | An 8 um PMOS switch dropped 0.25 V. | 40 um switch and 1.7 kohm. |

## Buffer and driver (jali_buf, jali_driver)

| Failure | Cause | Fix |
|---|---|---|
| Tail currents read 0 mA in the output bench | ngspice treats GND as node 0 inside a subcircuit, so ammeters on a cell's GND pin carry nothing. | The bench reads the buffer tail at its supply pin and the driver tail from its load current. |
| Tails 11% low and swing 355 mV | The bench's NB diode sat at VDS = VGS while the tail sources sit at 0.5 V. | The bench reference is cascoded on VC, as jali_bias now is. |
| Driver on-device VBC of 0.315 V at fast_hot | rppd is 10% low at bcs, so a 50 ohm shift drops only 87 mV while the outside 50 ohm load still drops 0.4 V. | 63 ohm shift and 90 ohm buffer loads. Driver VBC is 0.290 V at fast_hot. |
| HBT fT read at unity current gain came out 25% high | Base-collector feedthrough and the substrate network skew the crossing at these frequencies. | `tools/hbt_tables.py` extrapolates fT from abs(h21) at 10 GHz. |
