# cml_div2: follower sink over the Vce limit

With a 1 kOhm resistor between each output follower and its current sink, the sink's Vce reached 1.65 V at the fast corner (2.625 V, -40 C) in the instance with a 20 uA reference. At that current the resistor drops only 0.125 V and the output common mode rises to about 1.68 V, so the sink carries almost the whole output level. The resistor was raised to 2 kOhm (RFP, RFN), which brings the sink Vce to about 1.5 V there and still leaves about 0.6 V at the 40 uA instance's lowest output.
