* dubcol: how the DC-sweep decks start each point (trim, trim_drift, trim_supply, and the model's
* core decks through dubcol.model.sweep_bridge). Decks without a transient only: the instance
* below also sets trtol to 1.
*
* In the HSPICE compatibility the kit's models are read in, ngspice solves each point of a dc
* sweep from scratch (gmin stepping, ~375 Newton iterations for the core). With an event-driven
* instance in the circuit it takes its XSPICE path instead, which starts each point from the one
* before and falls back to the full solution only where that fails. This bridge reads CAL and
* drives nothing; it is here for that path alone (design note "Trim sweeps: each point from
* scratch").
Asweep [CAL] [cal_seen] sweep_bridge
.model sweep_bridge adc_bridge(in_low=0.5 in_high=1.0)
* A point started from the one before may stop anywhere within the default tolerance (0.4 mV at
* 0.4 V; 40 uV was seen on one code at ff_cold): reltol 1e-5 holds each point within 0.01 uV of
* the solution from scratch.
.option reltol=1e-5
