# Two Icarus images in one ngspice run

The first behavioural loop ran the sampler and counter model in a second d_cosim instance beside the loop logic. ngspice crashed at the first time point, after "This VVP simulation has already run and can not be reused" from both instances. The Icarus runtime behind ivlng serves one image in a process.

The behavioural sampler and counter now sit in one Verilog top with caiven_cosim (benches/behavioural/loop_behavioural.v), compiled into one image. The transistor benches have one d_cosim instance only, the loop logic.
