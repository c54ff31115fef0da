* Readout-burst load profile, in units of the 5 mA burst current
* Bursts 1 to 3 follow each other with gaps of 1 us and 0.5 us, shorter than
* the buck's 10 us lag. Burst 4 comes after a 15 us gap, longer than the lag,
* and burst 5 after another 1 us. Every edge takes 100 ns.
Vshape shape 0 PWL(
+ 0 0  2u 0  2.1u 1
+ 8.1u 1  8.2u 0  9.2u 0  9.3u 1
+ 15.3u 1  15.4u 0  15.9u 0  16u 1
+ 20u 1  20.1u 0
+ 35.1u 0  35.2u 1  43.2u 1  43.3u 0
+ 44.3u 0  44.4u 1  48.4u 1  48.5u 0
+ 56u 0 )
