# Hidden power over histories

Every hidden-power entry of the library is measured after one history: the pin's own opposite
edge one held clock cycle earlier, or after the last capturing edge where a held cycle at the
opposite level would write the stored value. Nodes that no clock edge refreshes keep the
voltage of the input that moved last, so the same edge in the same logic state draws a
different energy after another history. Each still edge of every hidden-power pin is measured
here after each history of a fixed list, at the first slew of the pin's power index and the
lightest load of the still tables, and its spread is the greatest less the least energy over
the histories that apply. The spread is judged against the replay bound, max(5% of the
own history's energy, 0.05 fJ). It is reported and not gated, because one Liberty entry
holds one history.

| history | lead-in of the measured edge | applies |
|---|---|---|
| own | the library's own, as above | always |
| ten cycles | the own lead-in with 10 held cycles between the opposite edge and the measured edge instead of one | where the own lead-in's cycle comes whole after the opposite edge; elsewhere a held cycle would write the stored value |
| X last | the lead-in that the edge of another input X into the same state takes, so X is the last input other than the clock to move | where that lead-in ends with X's own edge |
| settled | a clock cycle that held the outputs, then the fewest toggles of other inputs into the state, then 20 ns without an edge | where such a cycle exists |

A state that a history does not apply to is walked by the own lead-in in the same run, and its
value is left out.

Made by `pewter-arcs report-history DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1 --flavour R --corner tt --report reports/energy_history.md` at commit e94791a.

## Worst spread of each pin

| cell | pin | slew ps | load fF | edge | state | least fJ | greatest fJ | spread fJ | bound fJ | edges over the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | D | 5 | 1.44 | fall | CLK=0 QN=0 | 0.5019 (own) | 0.5159 (settled) | 0.0140 | 0.0500 | 0 of 8 |
| DFFLQNx1_ASAP7_75t_R | D | 5 | 0.72 | fall | CLK=1 QN=0 | 0.5071 (own) | 0.5216 (settled) | 0.0145 | 0.0500 | 0 of 8 |
| DHLx1_ASAP7_75t_R | D | 5 | 0.72 | fall | CLK=0 Q=0 | 0.0816 (own) | 0.0859 (settled) | 0.0043 | 0.0500 | 0 of 4 |
| SDFHx1_ASAP7_75t_R | SE | 5 | 0.72 | rise | CLK=1 D=1 SI=1 QN=1 | -0.0996 (SI last) | -0.0272 (settled) | 0.0725 | 0.0500 | 3 of 32 |
| SDFHx1_ASAP7_75t_R | D | 5 | 0.72 | fall | CLK=0 SE=0 SI=0 QN=0 | 0.7262 (SE last) | 0.7969 (SI last) | 0.0708 | 0.0500 | 5 of 32 |
| SDFHx1_ASAP7_75t_R | SI | 5 | 0.72 | fall | CLK=0 SE=1 D=1 QN=1 | 0.6073 (own) | 0.6453 (settled) | 0.0381 | 0.0500 | 0 of 32 |
| ICGx1_ASAP7_75t_R | ENA | 5 | 0.72 | rise | SE=0 CLK=0 GCLK=0 | 0.7700 (own) | 0.7833 (settled) | 0.0132 | 0.0500 | 0 of 12 |
| ICGx1_ASAP7_75t_R | SE | 5 | 0.72 | fall | ENA=1 CLK=1 GCLK=0 | 0.0397 (own) | 0.0545 (ENA last) | 0.0148 | 0.0500 | 0 of 12 |

## Edges whose spread exceeds the bound

### SDFHx1_ASAP7_75t_R SE

| edge | state | own fJ | ten cycles fJ | D last fJ | SI last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| rise | CLK=0 D=1 SI=0 QN=0 | 0.6684 | 0.6854 | 0.6690 | 0.7213 | 0.7120 | 0.0530 | 0.0500 |
| rise | CLK=0 D=1 SI=0 QN=1 | 0.6278 | not applicable | 0.6278 | not applicable | 0.6827 | 0.0549 | 0.0500 |
| rise | CLK=1 D=1 SI=1 QN=1 | -0.0327 | -0.0326 | -0.0328 | -0.0996 | -0.0272 | 0.0725 | 0.0500 |

### SDFHx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | SE last fJ | SI last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 SE=0 SI=0 QN=0 | 0.7268 | 0.7482 | 0.7262 | 0.7969 | 0.7960 | 0.0708 | 0.0500 |
| fall | CLK=0 SE=0 SI=0 QN=1 | 0.6766 | not applicable | 0.6767 | not applicable | 0.7398 | 0.0633 | 0.0500 |
| fall | CLK=0 SE=0 SI=1 QN=0 | 0.7469 | 0.7671 | 0.7505 | 0.7554 | 0.8016 | 0.0547 | 0.0500 |
| fall | CLK=0 SE=0 SI=1 QN=1 | 0.6974 | not applicable | not applicable | 0.6973 | 0.7603 | 0.0630 | 0.0500 |
| fall | CLK=1 SE=0 SI=1 QN=1 | 0.0649 | not applicable | not applicable | 0.0058 | 0.0698 | 0.0640 | 0.0500 |

## The run

Each pin and history is one ngspice run holding every still edge of the pin, with the still
deck kind's settings. The own history's run is the library's own deck at that slew and load, so
a build folder that holds the library gives it from the run cache. CPU time is the ngspice
processes' user and system time.

| cell | runs simulated | reused from the run cache | CPU s | discovery CPU s | own CPU s | ten cycles CPU s | other last CPU s | settled CPU s |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | 2 | 12 | 33 | 0 | 0 | 9 | 0 | 24 |
| DFFLQNx1_ASAP7_75t_R | 2 | 12 | 30 | 0 | 0 | 9 | 0 | 21 |
| DHLx1_ASAP7_75t_R | 2 | 8 | 11 | 0 | 0 | 3 | 0 | 8 |
| SDFHx1_ASAP7_75t_R | 12 | 70 | 677 | 0 | 0 | 174 | 140 | 363 |
| ICGx1_ASAP7_75t_R | 6 | 17 | 125 | 0 | 0 | 44 | 11 | 71 |
| all | 24 | 119 | 876 | 0 | 0 | 238 | 151 | 487 |

Still edges that each history applies to:

| cell | pin | history | applies | not applicable | failed |
|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | D | own | 8 | 0 | 0 |
| DFFHQNx2_ASAP7_75t_R | D | ten cycles | 4 | 4 | 0 |
| DFFHQNx2_ASAP7_75t_R | D | settled | 8 | 0 | 0 |
| DFFLQNx1_ASAP7_75t_R | D | own | 8 | 0 | 0 |
| DFFLQNx1_ASAP7_75t_R | D | ten cycles | 4 | 4 | 0 |
| DFFLQNx1_ASAP7_75t_R | D | settled | 8 | 0 | 0 |
| DHLx1_ASAP7_75t_R | D | own | 4 | 0 | 0 |
| DHLx1_ASAP7_75t_R | D | ten cycles | 2 | 2 | 0 |
| DHLx1_ASAP7_75t_R | D | settled | 4 | 0 | 0 |
| SDFHx1_ASAP7_75t_R | SE | own | 32 | 0 | 0 |
| SDFHx1_ASAP7_75t_R | SE | ten cycles | 20 | 12 | 0 |
| SDFHx1_ASAP7_75t_R | SE | D last | 28 | 4 | 0 |
| SDFHx1_ASAP7_75t_R | SE | SI last | 28 | 4 | 0 |
| SDFHx1_ASAP7_75t_R | SE | settled | 32 | 0 | 0 |
| SDFHx1_ASAP7_75t_R | D | own | 32 | 0 | 0 |
| SDFHx1_ASAP7_75t_R | D | ten cycles | 20 | 12 | 0 |
| SDFHx1_ASAP7_75t_R | D | SE last | 28 | 4 | 0 |
| SDFHx1_ASAP7_75t_R | D | SI last | 28 | 4 | 0 |
| SDFHx1_ASAP7_75t_R | D | settled | 32 | 0 | 0 |
| SDFHx1_ASAP7_75t_R | SI | own | 32 | 0 | 0 |
| SDFHx1_ASAP7_75t_R | SI | ten cycles | 20 | 12 | 0 |
| SDFHx1_ASAP7_75t_R | SI | SE last | 28 | 4 | 0 |
| SDFHx1_ASAP7_75t_R | SI | D last | 28 | 4 | 0 |
| SDFHx1_ASAP7_75t_R | SI | settled | 32 | 0 | 0 |
| ICGx1_ASAP7_75t_R | ENA | own | 12 | 0 | 0 |
| ICGx1_ASAP7_75t_R | ENA | ten cycles | 9 | 3 | 0 |
| ICGx1_ASAP7_75t_R | ENA | SE last | 11 | 1 | 0 |
| ICGx1_ASAP7_75t_R | ENA | settled | 12 | 0 | 0 |
| ICGx1_ASAP7_75t_R | SE | own | 12 | 0 | 0 |
| ICGx1_ASAP7_75t_R | SE | ten cycles | 9 | 3 | 0 |
| ICGx1_ASAP7_75t_R | SE | ENA last | 11 | 1 | 0 |
| ICGx1_ASAP7_75t_R | SE | settled | 12 | 0 | 0 |

## Every still edge

### DFFHQNx2_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|
| fall | CLK=0 QN=0 | 0.5019 | 0.5080 | 0.5159 | 0.0140 | 0.0500 |
| fall | CLK=0 QN=1 | 0.4620 | not applicable | 0.4745 | 0.0125 | 0.0500 |
| fall | CLK=1 QN=0 | 0.0973 | 0.0994 | 0.0978 | 0.0020 | 0.0500 |
| fall | CLK=1 QN=1 | 0.0857 | not applicable | 0.0899 | 0.0042 | 0.0500 |
| rise | CLK=0 QN=0 | 0.2640 | not applicable | 0.2712 | 0.0072 | 0.0500 |
| rise | CLK=0 QN=1 | 0.2732 | 0.2760 | 0.2799 | 0.0067 | 0.0500 |
| rise | CLK=1 QN=0 | -0.0814 | not applicable | -0.0782 | 0.0032 | 0.0500 |
| rise | CLK=1 QN=1 | -0.0512 | -0.0480 | -0.0425 | 0.0087 | 0.0500 |

### DFFLQNx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|
| fall | CLK=0 QN=0 | 0.0930 | 0.0951 | 0.0933 | 0.0021 | 0.0500 |
| fall | CLK=0 QN=1 | 0.0826 | not applicable | 0.0867 | 0.0041 | 0.0500 |
| fall | CLK=1 QN=0 | 0.5071 | 0.5132 | 0.5216 | 0.0145 | 0.0500 |
| fall | CLK=1 QN=1 | 0.4667 | not applicable | 0.4798 | 0.0130 | 0.0500 |
| rise | CLK=0 QN=0 | -0.0771 | not applicable | -0.0738 | 0.0033 | 0.0500 |
| rise | CLK=0 QN=1 | -0.0482 | -0.0451 | -0.0473 | 0.0031 | 0.0500 |
| rise | CLK=1 QN=0 | 0.2617 | not applicable | 0.2690 | 0.0073 | 0.0500 |
| rise | CLK=1 QN=1 | 0.2711 | 0.2739 | 0.2779 | 0.0068 | 0.0500 |

### DHLx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|
| fall | CLK=0 Q=0 | 0.0816 | not applicable | 0.0859 | 0.0043 | 0.0500 |
| fall | CLK=0 Q=1 | 0.0934 | 0.0955 | 0.0939 | 0.0021 | 0.0500 |
| rise | CLK=0 Q=0 | -0.0468 | -0.0436 | -0.0459 | 0.0032 | 0.0500 |
| rise | CLK=0 Q=1 | -0.0774 | not applicable | -0.0742 | 0.0032 | 0.0500 |

### SDFHx1_ASAP7_75t_R SE

| edge | state | own fJ | ten cycles fJ | D last fJ | SI last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 D=0 SI=0 QN=0 | 0.4287 | not applicable | 0.4286 | 0.4292 | 0.4296 | 0.0010 | 0.0500 |
| fall | CLK=0 D=0 SI=0 QN=1 | 0.4228 | 0.4236 | 0.4298 | 0.4237 | 0.4247 | 0.0070 | 0.0500 |
| fall | CLK=0 D=0 SI=1 QN=0 | 0.9646 | 0.9810 | 0.9732 | 0.9652 | 1.0010 | 0.0364 | 0.0500 |
| fall | CLK=0 D=0 SI=1 QN=1 | 0.9143 | not applicable | not applicable | 0.9149 | 0.9547 | 0.0403 | 0.0500 |
| fall | CLK=0 D=1 SI=0 QN=0 | 0.7842 | not applicable | not applicable | 0.7843 | 0.7914 | 0.0071 | 0.0500 |
| fall | CLK=0 D=1 SI=0 QN=1 | 0.7882 | 0.7902 | 0.7940 | 0.7880 | 0.7930 | 0.0061 | 0.0500 |
| fall | CLK=0 D=1 SI=1 QN=0 | 0.6353 | 0.6395 | 0.6362 | 0.6353 | 0.6447 | 0.0094 | 0.0500 |
| fall | CLK=0 D=1 SI=1 QN=1 | 0.6282 | not applicable | 0.6282 | 0.6282 | 0.6398 | 0.0116 | 0.0500 |
| fall | CLK=1 D=0 SI=0 QN=0 | 0.4323 | not applicable | 0.4317 | 0.4328 | 0.4345 | 0.0028 | 0.0500 |
| fall | CLK=1 D=0 SI=0 QN=1 | 0.4299 | 0.4309 | 0.4338 | 0.4303 | 0.4320 | 0.0039 | 0.0500 |
| fall | CLK=1 D=0 SI=1 QN=0 | 0.5076 | 0.5215 | 0.5114 | 0.5081 | 0.5127 | 0.0138 | 0.0500 |
| fall | CLK=1 D=0 SI=1 QN=1 | 0.4059 | not applicable | not applicable | 0.4074 | 0.4219 | 0.0160 | 0.0500 |
| fall | CLK=1 D=1 SI=0 QN=0 | 0.4577 | not applicable | not applicable | 0.4573 | 0.4578 | 0.0006 | 0.0500 |
| fall | CLK=1 D=1 SI=0 QN=1 | 0.4647 | 0.4656 | 0.4650 | 0.4647 | 0.4649 | 0.0009 | 0.0500 |
| fall | CLK=1 D=1 SI=1 QN=0 | 0.5246 | 0.5354 | 0.5315 | 0.5246 | 0.5310 | 0.0108 | 0.0500 |
| fall | CLK=1 D=1 SI=1 QN=1 | 0.4195 | not applicable | 0.4316 | 0.4300 | 0.4438 | 0.0243 | 0.0500 |
| rise | CLK=0 D=0 SI=0 QN=0 | -0.0337 | -0.0337 | -0.0335 | -0.0334 | -0.0348 | 0.0014 | 0.0500 |
| rise | CLK=0 D=0 SI=0 QN=1 | -0.0299 | -0.0300 | -0.0295 | -0.0296 | -0.0300 | 0.0005 | 0.0500 |
| rise | CLK=0 D=0 SI=1 QN=0 | 0.3230 | not applicable | 0.3228 | not applicable | 0.3273 | 0.0045 | 0.0500 |
| rise | CLK=0 D=0 SI=1 QN=1 | 0.3364 | 0.3381 | 0.3363 | 0.3382 | 0.3406 | 0.0042 | 0.0500 |
| rise | CLK=0 D=1 SI=0 QN=0 | 0.6684 | 0.6854 | 0.6690 | 0.7213 | 0.7120 | 0.0530 | 0.0500 |
| rise | CLK=0 D=1 SI=0 QN=1 | 0.6278 | not applicable | 0.6278 | not applicable | 0.6827 | 0.0549 | 0.0500 |
| rise | CLK=0 D=1 SI=1 QN=0 | 0.1398 | 0.1428 | 0.1399 | 0.1421 | 0.1639 | 0.0241 | 0.0500 |
| rise | CLK=0 D=1 SI=1 QN=1 | 0.1403 | 0.1403 | 0.1394 | 0.1394 | 0.1687 | 0.0293 | 0.0500 |
| rise | CLK=1 D=0 SI=0 QN=0 | -0.0413 | -0.0413 | -0.0413 | -0.0414 | -0.0413 | 0.0001 | 0.0500 |
| rise | CLK=1 D=0 SI=0 QN=1 | -0.0383 | -0.0383 | -0.0382 | -0.0382 | -0.0383 | 0.0001 | 0.0500 |
| rise | CLK=1 D=0 SI=1 QN=0 | -0.0120 | not applicable | -0.0119 | not applicable | -0.0120 | 0.0001 | 0.0500 |
| rise | CLK=1 D=0 SI=1 QN=1 | -0.0101 | -0.0100 | -0.0101 | -0.0101 | -0.0101 | 0.0001 | 0.0500 |
| rise | CLK=1 D=1 SI=0 QN=0 | 0.1822 | 0.2068 | 0.1822 | 0.1821 | 0.1813 | 0.0256 | 0.0500 |
| rise | CLK=1 D=1 SI=0 QN=1 | -0.0632 | not applicable | -0.0692 | not applicable | -0.0644 | 0.0060 | 0.0500 |
| rise | CLK=1 D=1 SI=1 QN=0 | 0.1000 | 0.1120 | 0.0999 | 0.1000 | 0.0994 | 0.0126 | 0.0500 |
| rise | CLK=1 D=1 SI=1 QN=1 | -0.0327 | -0.0326 | -0.0328 | -0.0996 | -0.0272 | 0.0725 | 0.0500 |

### SDFHx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | SE last fJ | SI last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 SE=0 SI=0 QN=0 | 0.7268 | 0.7482 | 0.7262 | 0.7969 | 0.7960 | 0.0708 | 0.0500 |
| fall | CLK=0 SE=0 SI=0 QN=1 | 0.6766 | not applicable | 0.6767 | not applicable | 0.7398 | 0.0633 | 0.0500 |
| fall | CLK=0 SE=0 SI=1 QN=0 | 0.7469 | 0.7671 | 0.7505 | 0.7554 | 0.8016 | 0.0547 | 0.0500 |
| fall | CLK=0 SE=0 SI=1 QN=1 | 0.6974 | not applicable | not applicable | 0.6973 | 0.7603 | 0.0630 | 0.0500 |
| fall | CLK=0 SE=1 SI=0 QN=0 | 0.1055 | 0.1054 | 0.1054 | 0.1055 | 0.0992 | 0.0063 | 0.0500 |
| fall | CLK=0 SE=1 SI=0 QN=1 | 0.0936 | 0.0935 | 0.1042 | 0.1042 | 0.0981 | 0.0107 | 0.0500 |
| fall | CLK=0 SE=1 SI=1 QN=0 | 0.0884 | 0.0884 | 0.0885 | 0.0886 | 0.0883 | 0.0003 | 0.0500 |
| fall | CLK=0 SE=1 SI=1 QN=1 | 0.0888 | not applicable | 0.0889 | 0.0889 | 0.0884 | 0.0006 | 0.0500 |
| fall | CLK=1 SE=0 SI=0 QN=0 | 0.2945 | 0.3164 | 0.2945 | 0.2945 | 0.2937 | 0.0227 | 0.0500 |
| fall | CLK=1 SE=0 SI=0 QN=1 | 0.0630 | not applicable | 0.0685 | not applicable | 0.0674 | 0.0055 | 0.0500 |
| fall | CLK=1 SE=0 SI=1 QN=0 | 0.2631 | 0.2831 | 0.2632 | 0.2712 | 0.2702 | 0.0200 | 0.0500 |
| fall | CLK=1 SE=0 SI=1 QN=1 | 0.0649 | not applicable | not applicable | 0.0058 | 0.0698 | 0.0640 | 0.0500 |
| fall | CLK=1 SE=1 SI=0 QN=0 | 0.0822 | 0.0822 | 0.0822 | 0.0822 | 0.0822 | 0.0000 | 0.0500 |
| fall | CLK=1 SE=1 SI=0 QN=1 | 0.0821 | 0.0821 | 0.0821 | 0.0821 | 0.0821 | 0.0000 | 0.0500 |
| fall | CLK=1 SE=1 SI=1 QN=0 | 0.0824 | 0.0823 | 0.0826 | 0.0824 | 0.0824 | 0.0003 | 0.0500 |
| fall | CLK=1 SE=1 SI=1 QN=1 | 0.0822 | not applicable | 0.0789 | 0.0822 | 0.0823 | 0.0034 | 0.0500 |
| rise | CLK=0 SE=0 SI=0 QN=0 | 0.2639 | not applicable | not applicable | 0.2638 | 0.2682 | 0.0044 | 0.0500 |
| rise | CLK=0 SE=0 SI=0 QN=1 | 0.2724 | 0.2742 | 0.2734 | 0.2736 | 0.2764 | 0.0040 | 0.0500 |
| rise | CLK=0 SE=0 SI=1 QN=0 | 0.2613 | not applicable | 0.2610 | not applicable | 0.2655 | 0.0045 | 0.0500 |
| rise | CLK=0 SE=0 SI=1 QN=1 | 0.2695 | 0.2715 | 0.2695 | 0.2754 | 0.2722 | 0.0058 | 0.0500 |
| rise | CLK=0 SE=1 SI=0 QN=0 | -0.0886 | not applicable | -0.0888 | -0.0925 | -0.0936 | 0.0050 | 0.0500 |
| rise | CLK=0 SE=1 SI=0 QN=1 | -0.0930 | -0.0929 | -0.0893 | -0.0895 | -0.0906 | 0.0036 | 0.0500 |
| rise | CLK=0 SE=1 SI=1 QN=0 | -0.0889 | -0.0889 | -0.0887 | -0.0887 | -0.0889 | 0.0001 | 0.0500 |
| rise | CLK=0 SE=1 SI=1 QN=1 | -0.0884 | -0.0884 | -0.0884 | -0.0884 | -0.0888 | 0.0004 | 0.0500 |
| rise | CLK=1 SE=0 SI=0 QN=0 | -0.0592 | not applicable | not applicable | -0.0593 | -0.0592 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=0 SI=0 QN=1 | -0.0595 | -0.0595 | -0.0594 | -0.0594 | -0.0594 | 0.0000 | 0.0500 |
| rise | CLK=1 SE=0 SI=1 QN=0 | -0.0620 | not applicable | -0.0621 | not applicable | -0.0621 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=0 SI=1 QN=1 | -0.0624 | -0.0625 | -0.0624 | -0.0624 | -0.0624 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 SI=0 QN=0 | -0.0824 | not applicable | -0.0824 | -0.0823 | -0.0823 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 SI=0 QN=1 | -0.0824 | -0.0824 | -0.0825 | -0.0824 | -0.0824 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 SI=1 QN=0 | -0.0830 | -0.0831 | -0.0830 | -0.0830 | -0.0831 | 0.0000 | 0.0500 |
| rise | CLK=1 SE=1 SI=1 QN=1 | -0.0832 | -0.0832 | -0.0832 | -0.0832 | -0.0832 | 0.0001 | 0.0500 |

### SDFHx1_ASAP7_75t_R SI

| edge | state | own fJ | ten cycles fJ | SE last fJ | D last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 SE=0 D=0 QN=0 | 0.1289 | 0.1289 | 0.1292 | 0.1292 | 0.1230 | 0.0062 | 0.0500 |
| fall | CLK=0 SE=0 D=0 QN=1 | 0.1172 | 0.1171 | 0.1280 | 0.1280 | 0.1176 | 0.0110 | 0.0500 |
| fall | CLK=0 SE=0 D=1 QN=0 | 0.0183 | 0.0183 | 0.0184 | 0.0184 | 0.0183 | 0.0001 | 0.0500 |
| fall | CLK=0 SE=0 D=1 QN=1 | 0.0186 | not applicable | not applicable | 0.0186 | 0.0183 | 0.0003 | 0.0500 |
| fall | CLK=0 SE=1 D=0 QN=0 | 0.5995 | 0.6150 | 0.5996 | 0.6076 | 0.6268 | 0.0273 | 0.0500 |
| fall | CLK=0 SE=1 D=0 QN=1 | 0.5546 | not applicable | 0.5546 | not applicable | 0.5925 | 0.0379 | 0.0500 |
| fall | CLK=0 SE=1 D=1 QN=0 | 0.6522 | 0.6676 | 0.6525 | 0.6601 | 0.6795 | 0.0272 | 0.0500 |
| fall | CLK=0 SE=1 D=1 QN=1 | 0.6073 | not applicable | 0.6073 | 0.6073 | 0.6453 | 0.0381 | 0.0500 |
| fall | CLK=1 SE=0 D=0 QN=0 | 0.1103 | 0.1103 | 0.1103 | 0.1104 | 0.1103 | 0.0001 | 0.0500 |
| fall | CLK=1 SE=0 D=0 QN=1 | 0.1099 | 0.1099 | 0.1099 | 0.1098 | 0.1099 | 0.0000 | 0.0500 |
| fall | CLK=1 SE=0 D=1 QN=0 | 0.0239 | 0.0242 | 0.0239 | 0.0239 | 0.0238 | 0.0003 | 0.0500 |
| fall | CLK=1 SE=0 D=1 QN=1 | 0.0279 | not applicable | not applicable | 0.0261 | 0.0259 | 0.0020 | 0.0500 |
| fall | CLK=1 SE=1 D=0 QN=0 | 0.1802 | 0.1931 | 0.1802 | 0.1802 | 0.1795 | 0.0137 | 0.0500 |
| fall | CLK=1 SE=1 D=0 QN=1 | 0.0836 | not applicable | 0.0829 | not applicable | 0.0962 | 0.0133 | 0.0500 |
| fall | CLK=1 SE=1 D=1 QN=0 | 0.1803 | 0.1931 | 0.1803 | 0.1847 | 0.1837 | 0.0128 | 0.0500 |
| fall | CLK=1 SE=1 D=1 QN=1 | 0.0808 | not applicable | 0.0698 | 0.0824 | 0.0951 | 0.0253 | 0.0500 |
| rise | CLK=0 SE=0 D=0 QN=0 | -0.1126 | not applicable | not applicable | -0.1131 | -0.1145 | 0.0020 | 0.0500 |
| rise | CLK=0 SE=0 D=0 QN=1 | -0.1177 | -0.1177 | -0.1134 | -0.1151 | -0.1174 | 0.0044 | 0.0500 |
| rise | CLK=0 SE=0 D=1 QN=0 | -0.0164 | -0.0164 | -0.0108 | -0.0109 | -0.0171 | 0.0063 | 0.0500 |
| rise | CLK=0 SE=0 D=1 QN=1 | -0.0093 | -0.0093 | -0.0093 | -0.0093 | -0.0164 | 0.0071 | 0.0500 |
| rise | CLK=0 SE=1 D=0 QN=0 | 0.2456 | not applicable | 0.2455 | 0.2456 | 0.2497 | 0.0042 | 0.0500 |
| rise | CLK=0 SE=1 D=0 QN=1 | 0.2542 | 0.2559 | 0.2542 | 0.2542 | 0.2566 | 0.0024 | 0.0500 |
| rise | CLK=0 SE=1 D=1 QN=0 | 0.2493 | not applicable | 0.2493 | not applicable | 0.2535 | 0.0041 | 0.0500 |
| rise | CLK=0 SE=1 D=1 QN=1 | 0.2577 | 0.2595 | 0.2577 | 0.2622 | 0.2600 | 0.0045 | 0.0500 |
| rise | CLK=1 SE=0 D=0 QN=0 | -0.1109 | not applicable | not applicable | -0.1109 | -0.1110 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=0 D=0 QN=1 | -0.1110 | -0.1109 | -0.1110 | -0.1109 | -0.1109 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=0 D=1 QN=0 | -0.0229 | -0.0233 | -0.0229 | -0.0229 | -0.0231 | 0.0004 | 0.0500 |
| rise | CLK=1 SE=0 D=1 QN=1 | -0.0488 | -0.0488 | -0.0488 | -0.0536 | -0.0463 | 0.0074 | 0.0500 |
| rise | CLK=1 SE=1 D=0 QN=0 | -0.0787 | not applicable | -0.0787 | -0.0789 | -0.0787 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 D=0 QN=1 | -0.0794 | -0.0795 | -0.0794 | -0.0795 | -0.0795 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 D=1 QN=0 | -0.0763 | not applicable | -0.0763 | not applicable | -0.0764 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 D=1 QN=1 | -0.0776 | -0.0776 | -0.0776 | -0.0776 | -0.0775 | 0.0000 | 0.0500 |

### ICGx1_ASAP7_75t_R ENA

| edge | state | own fJ | ten cycles fJ | SE last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|
| fall | SE=0 CLK=0 GCLK=0 | 0.8835 | 0.8893 | 0.8863 | 0.8879 | 0.0058 | 0.0500 |
| fall | SE=0 CLK=1 GCLK=0 | 0.3514 | not applicable | not applicable | 0.3549 | 0.0036 | 0.0500 |
| fall | SE=0 CLK=1 GCLK=1 | 0.3834 | 0.3865 | 0.3834 | 0.3831 | 0.0034 | 0.0500 |
| fall | SE=1 CLK=0 GCLK=0 | 0.0003 | 0.0002 | 0.0003 | 0.0002 | 0.0001 | 0.0500 |
| fall | SE=1 CLK=1 GCLK=0 | 0.0002 | not applicable | 0.0002 | 0.0002 | 0.0000 | 0.0500 |
| fall | SE=1 CLK=1 GCLK=1 | 0.0003 | 0.0003 | 0.0003 | 0.0003 | 0.0000 | 0.0500 |
| rise | SE=0 CLK=0 GCLK=0 | 0.7700 | 0.7819 | 0.7701 | 0.7833 | 0.0132 | 0.0500 |
| rise | SE=0 CLK=1 GCLK=0 | 0.0717 | 0.0774 | 0.0716 | 0.0745 | 0.0058 | 0.0500 |
| rise | SE=0 CLK=1 GCLK=1 | 0.0369 | not applicable | 0.0369 | 0.0472 | 0.0103 | 0.0500 |
| rise | SE=1 CLK=0 GCLK=0 | 0.0003 | -0.0002 | 0.0007 | -0.0002 | 0.0009 | 0.0500 |
| rise | SE=1 CLK=1 GCLK=0 | -0.0002 | -0.0002 | -0.0002 | -0.0003 | 0.0001 | 0.0500 |
| rise | SE=1 CLK=1 GCLK=1 | -0.0001 | -0.0002 | -0.0002 | -0.0003 | 0.0001 | 0.0500 |

### ICGx1_ASAP7_75t_R SE

| edge | state | own fJ | ten cycles fJ | ENA last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|
| fall | ENA=0 CLK=0 GCLK=0 | 0.9213 | 0.9295 | 0.9248 | 0.9299 | 0.0086 | 0.0500 |
| fall | ENA=0 CLK=1 GCLK=0 | 0.3878 | not applicable | not applicable | 0.3969 | 0.0092 | 0.0500 |
| fall | ENA=0 CLK=1 GCLK=1 | 0.4212 | 0.4268 | 0.4220 | 0.4253 | 0.0056 | 0.0500 |
| fall | ENA=1 CLK=0 GCLK=0 | 0.0409 | 0.0431 | 0.0545 | 0.0450 | 0.0136 | 0.0500 |
| fall | ENA=1 CLK=1 GCLK=0 | 0.0397 | not applicable | 0.0545 | 0.0450 | 0.0148 | 0.0500 |
| fall | ENA=1 CLK=1 GCLK=1 | 0.0409 | 0.0432 | 0.0545 | 0.0452 | 0.0136 | 0.0500 |
| rise | ENA=0 CLK=0 GCLK=0 | 0.7682 | 0.7803 | 0.7682 | 0.7815 | 0.0133 | 0.0500 |
| rise | ENA=0 CLK=1 GCLK=0 | 0.0712 | 0.0769 | 0.0712 | 0.0741 | 0.0057 | 0.0500 |
| rise | ENA=0 CLK=1 GCLK=1 | 0.0366 | not applicable | 0.0366 | 0.0468 | 0.0102 | 0.0500 |
| rise | ENA=1 CLK=0 GCLK=0 | -0.0375 | -0.0379 | -0.0371 | -0.0379 | 0.0009 | 0.0500 |
| rise | ENA=1 CLK=1 GCLK=0 | -0.0379 | -0.0380 | -0.0379 | -0.0380 | 0.0000 | 0.0500 |
| rise | ENA=1 CLK=1 GCLK=1 | -0.0379 | -0.0380 | -0.0379 | -0.0380 | 0.0001 | 0.0500 |
