# Flow: the bench ran past its 30-minute limit on a loaded machine

A `signoff run signoff/echocoil.toml --release` of commit fc820b3, started while four other designers' model and lane runs shared the machine (a load average of 17 to 19 on 8 cores), stopped the flow bench at its 30-minute limit, so setup_slack, hold_slack and route_violations gave no value. In the CI run of the same commit the flow took 828 s beside the other benches. The routed result does not depend on the load, only its time does. The bench's limit in `signoff/echocoil.toml` is now 60 minutes, which leaves room for a machine with fewer cores, where the flow's two threads share them with the ngspice benches.
