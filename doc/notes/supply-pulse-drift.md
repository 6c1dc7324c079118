# Quarter-tap delay creeps during a pulse train

The first supply ISF sweep showed a small positive ISF, about 0.006 /V, everywhere the
path is idle, on the pulsed edge and on the edge after it alike. The baseline was the
mean of four quiet edges before the first pulse, and the delay of those edges agreed
within 0.0004 ps, so the offset was not noise in the crossings. Listing the edge that
follows each pulse against time showed a slow ramp of about 0.008 ps over the 250 cycles
of the sweep, starting once the pulses reached the active part of the cycle. Summed over
the whole cycle, the offset made the ISF area about 3% smaller than it should be.

The pulses are all positive, so the supply carries a small mean offset during the train,
and some slow node on the path follows it. We have not traced which node it is.
A sinusoidal ripple has no mean, so the ripple transients do not show the creep.

The first fix estimated the creep from the edge after each pulse, which sees the pulse
only through the ISF a full period earlier. That needs two cycles a pulse. The sweep now
puts one pulse in every cycle to halve its run time, so that edge is no longer free.
Instead the pulses that land after the quarter-tap crossing are spread evenly through
the train. Such a pulse cannot move its own edge, so what that edge shows is the creep.
A running median over nine of these idle pulses is interpolated along the train and
removed from every pulse. The check transient gets twelve idle pulses of its own for the
same purpose. The bench prints the size of the drift that it removed and the largest
idle residual after the correction, so a larger creep in a later version of the line
will be visible.
