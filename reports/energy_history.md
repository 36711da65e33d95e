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

Made by `pewter-arcs report-history DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1 DFFASRHQNx1 --flavour R --corner tt --report reports/energy_history.md` at commit fe92ed4.

## Worst spread of each pin

| cell | pin | slew ps | load fF | edge | state | least fJ | greatest fJ | spread fJ | bound fJ | edges over the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | D | 5 | 1.44 | fall | CLK=0 QN=1 | 0.4620 (own) | 0.4745 (settled) | 0.0125 | 0.0500 | 0 of 8 |
| DFFLQNx1_ASAP7_75t_R | D | 5 | 0.72 | fall | CLK=1 QN=1 | 0.4667 (own) | 0.4797 (settled) | 0.0130 | 0.0500 | 0 of 8 |
| DHLx1_ASAP7_75t_R | D | 5 | 0.72 | fall | CLK=0 Q=0 | 0.0817 (own) | 0.0860 (settled) | 0.0042 | 0.0500 | 0 of 4 |
| SDFHx1_ASAP7_75t_R | SE | 5 | 0.72 | rise | CLK=1 D=1 SI=1 QN=1 | -0.0994 (SI last) | -0.0271 (settled) | 0.0723 | 0.0500 | 3 of 32 |
| SDFHx1_ASAP7_75t_R | D | 5 | 0.72 | fall | CLK=1 SE=0 SI=1 QN=1 | 0.0059 (SI last) | 0.0699 (settled) | 0.0640 | 0.0500 | 4 of 32 |
| SDFHx1_ASAP7_75t_R | SI | 5 | 0.72 | fall | CLK=0 SE=1 D=1 QN=1 | 0.6073 (SE last) | 0.6453 (settled) | 0.0380 | 0.0500 | 0 of 32 |
| ICGx1_ASAP7_75t_R | ENA | 5 | 0.72 | rise | SE=0 CLK=1 GCLK=0 | 0.0716 (own) | 0.0863 (settled) | 0.0147 | 0.0500 | 0 of 12 |
| ICGx1_ASAP7_75t_R | SE | 5 | 0.72 | fall | ENA=1 CLK=1 GCLK=0 | 0.0402 (own) | 0.0550 (ENA last) | 0.0148 | 0.0500 | 0 of 12 |
| DFFASRHQNx1_ASAP7_75t_R | D | 5 | 0.72 | rise | CLK=1 RESETN=1 SETN=1 QN=0 | -0.0806 (own) | -0.0488 (SETN last) | 0.0318 | 0.0500 | 0 of 20 |
| DFFASRHQNx1_ASAP7_75t_R | RESETN | 5 | 0.72 | fall | CLK=1 D=0 SETN=0 QN=0 | 0.4771 (own) | 0.4898 (settled) | 0.0127 | 0.0500 | 0 of 16 |
| DFFASRHQNx1_ASAP7_75t_R | SETN | 5 | 0.72 | rise | CLK=0 D=0 RESETN=1 QN=0 | 0.0805 (settled) | 0.0838 (RESETN last) | 0.0033 | 0.0500 | 0 of 8 |

## Edges whose spread exceeds the bound

### SDFHx1_ASAP7_75t_R SE

| edge | state | own fJ | ten cycles fJ | D last fJ | SI last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| rise | CLK=0 D=1 SI=0 QN=0 | 0.6689 | 0.6855 | 0.6695 | 0.7223 | 0.7128 | 0.0534 | 0.0500 |
| rise | CLK=0 D=1 SI=0 QN=1 | 0.6278 | not applicable | 0.6280 | not applicable | 0.6829 | 0.0550 | 0.0500 |
| rise | CLK=1 D=1 SI=1 QN=1 | -0.0328 | -0.0328 | -0.0327 | -0.0994 | -0.0271 | 0.0723 | 0.0500 |

### SDFHx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | SE last fJ | SI last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 SE=0 SI=0 QN=0 | 0.7270 | 0.7483 | 0.7265 | 0.7854 | 0.7751 | 0.0589 | 0.0500 |
| fall | CLK=0 SE=0 SI=0 QN=1 | 0.6768 | not applicable | 0.6769 | not applicable | 0.7398 | 0.0631 | 0.0500 |
| fall | CLK=0 SE=0 SI=1 QN=1 | 0.6976 | not applicable | not applicable | 0.6975 | 0.7603 | 0.0628 | 0.0500 |
| fall | CLK=1 SE=0 SI=1 QN=1 | 0.0649 | not applicable | not applicable | 0.0059 | 0.0699 | 0.0640 | 0.0500 |

## The run

Each pin and history is one ngspice run holding every still edge of the pin, with the still
deck kind's settings. The own history's run is the library's own deck at that slew and load, so
a build folder that holds the library gives it from the run cache. CPU time is the ngspice
processes' user and system time.

| cell | runs simulated | reused from the run cache | CPU s | discovery CPU s | own CPU s | ten cycles CPU s | other last CPU s | settled CPU s |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | 0 | 59 | 0 | 0 | 0 | 0 | 0 | 0 |
| DFFLQNx1_ASAP7_75t_R | 0 | 59 | 0 | 0 | 0 | 0 | 0 | 0 |
| DHLx1_ASAP7_75t_R | 0 | 31 | 0 | 0 | 0 | 0 | 0 | 0 |
| SDFHx1_ASAP7_75t_R | 0 | 1027 | 0 | 0 | 0 | 0 | 0 | 0 |
| ICGx1_ASAP7_75t_R | 0 | 207 | 0 | 0 | 0 | 0 | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | 0 | 459 | 0 | 0 | 0 | 0 | 0 | 0 |
| all | 0 | 1842 | 0 | 0 | 0 | 0 | 0 | 0 |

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
| DFFASRHQNx1_ASAP7_75t_R | D | own | 20 | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | D | ten cycles | 16 | 4 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | D | RESETN last | 18 | 2 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | D | SETN last | 18 | 2 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | D | settled | 20 | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | RESETN | own | 16 | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | RESETN | ten cycles | 14 | 2 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | RESETN | D last | 16 | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | RESETN | SETN last | 14 | 2 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | RESETN | settled | 16 | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | SETN | own | 8 | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | SETN | ten cycles | 6 | 2 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | SETN | D last | 8 | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | SETN | RESETN last | 6 | 2 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | SETN | settled | 8 | 0 | 0 |

## Every still edge

### DFFHQNx2_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|
| fall | CLK=0 QN=0 | 0.5021 | 0.5082 | 0.5096 | 0.0075 | 0.0500 |
| fall | CLK=0 QN=1 | 0.4620 | not applicable | 0.4745 | 0.0125 | 0.0500 |
| fall | CLK=1 QN=0 | 0.0972 | 0.0993 | 0.0976 | 0.0021 | 0.0500 |
| fall | CLK=1 QN=1 | 0.0858 | not applicable | 0.0899 | 0.0042 | 0.0500 |
| rise | CLK=0 QN=0 | 0.2645 | not applicable | 0.2713 | 0.0067 | 0.0500 |
| rise | CLK=0 QN=1 | 0.2732 | 0.2760 | 0.2804 | 0.0071 | 0.0500 |
| rise | CLK=1 QN=0 | -0.0811 | not applicable | -0.0782 | 0.0029 | 0.0500 |
| rise | CLK=1 QN=1 | -0.0511 | -0.0479 | -0.0424 | 0.0087 | 0.0500 |

### DFFLQNx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|
| fall | CLK=0 QN=0 | 0.0930 | 0.0951 | 0.0934 | 0.0021 | 0.0500 |
| fall | CLK=0 QN=1 | 0.0826 | not applicable | 0.0868 | 0.0042 | 0.0500 |
| fall | CLK=1 QN=0 | 0.5072 | 0.5133 | 0.5153 | 0.0080 | 0.0500 |
| fall | CLK=1 QN=1 | 0.4667 | not applicable | 0.4797 | 0.0130 | 0.0500 |
| rise | CLK=0 QN=0 | -0.0769 | not applicable | -0.0739 | 0.0030 | 0.0500 |
| rise | CLK=0 QN=1 | -0.0482 | -0.0450 | -0.0473 | 0.0032 | 0.0500 |
| rise | CLK=1 QN=0 | 0.2622 | not applicable | 0.2691 | 0.0068 | 0.0500 |
| rise | CLK=1 QN=1 | 0.2711 | 0.2739 | 0.2763 | 0.0052 | 0.0500 |

### DHLx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|
| fall | CLK=0 Q=0 | 0.0817 | not applicable | 0.0860 | 0.0042 | 0.0500 |
| fall | CLK=0 Q=1 | 0.0934 | 0.0955 | 0.0939 | 0.0021 | 0.0500 |
| rise | CLK=0 Q=0 | -0.0468 | -0.0436 | -0.0459 | 0.0032 | 0.0500 |
| rise | CLK=0 Q=1 | -0.0772 | not applicable | -0.0742 | 0.0030 | 0.0500 |

### SDFHx1_ASAP7_75t_R SE

| edge | state | own fJ | ten cycles fJ | D last fJ | SI last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 D=0 SI=0 QN=0 | 0.4294 | not applicable | 0.4291 | 0.4297 | 0.4295 | 0.0006 | 0.0500 |
| fall | CLK=0 D=0 SI=0 QN=1 | 0.4227 | 0.4236 | 0.4300 | 0.4235 | 0.4247 | 0.0073 | 0.0500 |
| fall | CLK=0 D=0 SI=1 QN=0 | 0.9649 | 0.9811 | 0.9709 | 0.9653 | 0.9947 | 0.0298 | 0.0500 |
| fall | CLK=0 D=0 SI=1 QN=1 | 0.9145 | not applicable | not applicable | 0.9149 | 0.9547 | 0.0401 | 0.0500 |
| fall | CLK=0 D=1 SI=0 QN=0 | 0.7848 | not applicable | not applicable | 0.7848 | 0.7914 | 0.0067 | 0.0500 |
| fall | CLK=0 D=1 SI=0 QN=1 | 0.7881 | 0.7903 | 0.7924 | 0.7881 | 0.7937 | 0.0056 | 0.0500 |
| fall | CLK=0 D=1 SI=1 QN=0 | 0.6355 | 0.6395 | 0.6372 | 0.6354 | 0.6447 | 0.0093 | 0.0500 |
| fall | CLK=0 D=1 SI=1 QN=1 | 0.6281 | not applicable | 0.6281 | 0.6281 | 0.6398 | 0.0117 | 0.0500 |
| fall | CLK=1 D=0 SI=0 QN=0 | 0.4325 | not applicable | 0.4318 | 0.4334 | 0.4345 | 0.0027 | 0.0500 |
| fall | CLK=1 D=0 SI=0 QN=1 | 0.4300 | 0.4311 | 0.4354 | 0.4301 | 0.4321 | 0.0054 | 0.0500 |
| fall | CLK=1 D=0 SI=1 QN=0 | 0.5076 | 0.5215 | 0.5117 | 0.5079 | 0.5129 | 0.0139 | 0.0500 |
| fall | CLK=1 D=0 SI=1 QN=1 | 0.4061 | not applicable | not applicable | 0.4074 | 0.4218 | 0.0157 | 0.0500 |
| fall | CLK=1 D=1 SI=0 QN=0 | 0.4579 | not applicable | not applicable | 0.4575 | 0.4580 | 0.0005 | 0.0500 |
| fall | CLK=1 D=1 SI=0 QN=1 | 0.4646 | 0.4655 | 0.4669 | 0.4646 | 0.4667 | 0.0023 | 0.0500 |
| fall | CLK=1 D=1 SI=1 QN=0 | 0.5246 | 0.5354 | 0.5284 | 0.5246 | 0.5275 | 0.0108 | 0.0500 |
| fall | CLK=1 D=1 SI=1 QN=1 | 0.4195 | not applicable | 0.4317 | 0.4301 | 0.4437 | 0.0242 | 0.0500 |
| rise | CLK=0 D=0 SI=0 QN=0 | -0.0335 | -0.0337 | -0.0331 | -0.0329 | -0.0348 | 0.0019 | 0.0500 |
| rise | CLK=0 D=0 SI=0 QN=1 | -0.0300 | -0.0300 | -0.0296 | -0.0299 | -0.0300 | 0.0005 | 0.0500 |
| rise | CLK=0 D=0 SI=1 QN=0 | 0.3233 | not applicable | 0.3230 | not applicable | 0.3272 | 0.0042 | 0.0500 |
| rise | CLK=0 D=0 SI=1 QN=1 | 0.3364 | 0.3382 | 0.3364 | 0.3423 | 0.3404 | 0.0060 | 0.0500 |
| rise | CLK=0 D=1 SI=0 QN=0 | 0.6689 | 0.6855 | 0.6695 | 0.7223 | 0.7128 | 0.0534 | 0.0500 |
| rise | CLK=0 D=1 SI=0 QN=1 | 0.6278 | not applicable | 0.6280 | not applicable | 0.6829 | 0.0550 | 0.0500 |
| rise | CLK=0 D=1 SI=1 QN=0 | 0.1402 | 0.1430 | 0.1401 | 0.1405 | 0.1640 | 0.0239 | 0.0500 |
| rise | CLK=0 D=1 SI=1 QN=1 | 0.1404 | 0.1403 | 0.1394 | 0.1394 | 0.1688 | 0.0294 | 0.0500 |
| rise | CLK=1 D=0 SI=0 QN=0 | -0.0412 | -0.0412 | -0.0410 | -0.0411 | -0.0413 | 0.0002 | 0.0500 |
| rise | CLK=1 D=0 SI=0 QN=1 | -0.0383 | -0.0383 | -0.0382 | -0.0382 | -0.0382 | 0.0002 | 0.0500 |
| rise | CLK=1 D=0 SI=1 QN=0 | -0.0117 | not applicable | -0.0118 | not applicable | -0.0120 | 0.0003 | 0.0500 |
| rise | CLK=1 D=0 SI=1 QN=1 | -0.0100 | -0.0100 | -0.0100 | -0.0100 | -0.0101 | 0.0001 | 0.0500 |
| rise | CLK=1 D=1 SI=0 QN=0 | 0.1820 | 0.2069 | 0.1821 | 0.1918 | 0.1909 | 0.0249 | 0.0500 |
| rise | CLK=1 D=1 SI=0 QN=1 | -0.0629 | not applicable | -0.0692 | not applicable | -0.0642 | 0.0063 | 0.0500 |
| rise | CLK=1 D=1 SI=1 QN=0 | 0.1003 | 0.1118 | 0.1002 | 0.1006 | 0.0999 | 0.0119 | 0.0500 |
| rise | CLK=1 D=1 SI=1 QN=1 | -0.0328 | -0.0328 | -0.0327 | -0.0994 | -0.0271 | 0.0723 | 0.0500 |

### SDFHx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | SE last fJ | SI last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 SE=0 SI=0 QN=0 | 0.7270 | 0.7483 | 0.7265 | 0.7854 | 0.7751 | 0.0589 | 0.0500 |
| fall | CLK=0 SE=0 SI=0 QN=1 | 0.6768 | not applicable | 0.6769 | not applicable | 0.7398 | 0.0631 | 0.0500 |
| fall | CLK=0 SE=0 SI=1 QN=0 | 0.7470 | 0.7672 | 0.7481 | 0.7491 | 0.7955 | 0.0485 | 0.0500 |
| fall | CLK=0 SE=0 SI=1 QN=1 | 0.6976 | not applicable | not applicable | 0.6975 | 0.7603 | 0.0628 | 0.0500 |
| fall | CLK=0 SE=1 SI=0 QN=0 | 0.1056 | 0.1055 | 0.1060 | 0.1060 | 0.0992 | 0.0069 | 0.0500 |
| fall | CLK=0 SE=1 SI=0 QN=1 | 0.0972 | 0.0973 | 0.1043 | 0.1043 | 0.0989 | 0.0071 | 0.0500 |
| fall | CLK=0 SE=1 SI=1 QN=0 | 0.0888 | 0.0885 | 0.0888 | 0.0888 | 0.0885 | 0.0004 | 0.0500 |
| fall | CLK=0 SE=1 SI=1 QN=1 | 0.0889 | not applicable | 0.0889 | 0.0889 | 0.0885 | 0.0004 | 0.0500 |
| fall | CLK=1 SE=0 SI=0 QN=0 | 0.2946 | 0.3164 | 0.2946 | 0.3031 | 0.3022 | 0.0217 | 0.0500 |
| fall | CLK=1 SE=0 SI=0 QN=1 | 0.0630 | not applicable | 0.0687 | not applicable | 0.0674 | 0.0056 | 0.0500 |
| fall | CLK=1 SE=0 SI=1 QN=0 | 0.2631 | 0.2831 | 0.2632 | 0.2638 | 0.2627 | 0.0204 | 0.0500 |
| fall | CLK=1 SE=0 SI=1 QN=1 | 0.0649 | not applicable | not applicable | 0.0059 | 0.0699 | 0.0640 | 0.0500 |
| fall | CLK=1 SE=1 SI=0 QN=0 | 0.0823 | 0.0822 | 0.0824 | 0.0824 | 0.0822 | 0.0003 | 0.0500 |
| fall | CLK=1 SE=1 SI=0 QN=1 | 0.0821 | 0.0821 | 0.0821 | 0.0821 | 0.0821 | 0.0000 | 0.0500 |
| fall | CLK=1 SE=1 SI=1 QN=0 | 0.0825 | 0.0823 | 0.0824 | 0.0824 | 0.0823 | 0.0003 | 0.0500 |
| fall | CLK=1 SE=1 SI=1 QN=1 | 0.0822 | not applicable | 0.0788 | 0.0821 | 0.0823 | 0.0034 | 0.0500 |
| rise | CLK=0 SE=0 SI=0 QN=0 | 0.2644 | not applicable | not applicable | 0.2643 | 0.2683 | 0.0040 | 0.0500 |
| rise | CLK=0 SE=0 SI=0 QN=1 | 0.2724 | 0.2742 | 0.2749 | 0.2733 | 0.2754 | 0.0030 | 0.0500 |
| rise | CLK=0 SE=0 SI=1 QN=0 | 0.2616 | not applicable | 0.2618 | not applicable | 0.2656 | 0.0041 | 0.0500 |
| rise | CLK=0 SE=0 SI=1 QN=1 | 0.2696 | 0.2715 | 0.2696 | 0.2757 | 0.2738 | 0.0061 | 0.0500 |
| rise | CLK=0 SE=1 SI=0 QN=0 | -0.0880 | not applicable | -0.0883 | -0.0887 | -0.0905 | 0.0024 | 0.0500 |
| rise | CLK=0 SE=1 SI=0 QN=1 | -0.0933 | -0.0933 | -0.0892 | -0.0895 | -0.0905 | 0.0042 | 0.0500 |
| rise | CLK=0 SE=1 SI=1 QN=0 | -0.0885 | -0.0888 | -0.0885 | -0.0885 | -0.0888 | 0.0003 | 0.0500 |
| rise | CLK=0 SE=1 SI=1 QN=1 | -0.0885 | -0.0885 | -0.0884 | -0.0884 | -0.0888 | 0.0004 | 0.0500 |
| rise | CLK=1 SE=0 SI=0 QN=0 | -0.0590 | not applicable | not applicable | -0.0591 | -0.0592 | 0.0002 | 0.0500 |
| rise | CLK=1 SE=0 SI=0 QN=1 | -0.0594 | -0.0594 | -0.0593 | -0.0594 | -0.0594 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=0 SI=1 QN=0 | -0.0619 | not applicable | -0.0618 | not applicable | -0.0621 | 0.0002 | 0.0500 |
| rise | CLK=1 SE=0 SI=1 QN=1 | -0.0624 | -0.0624 | -0.0624 | -0.0624 | -0.0624 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 SI=0 QN=0 | -0.0822 | not applicable | -0.0822 | -0.0821 | -0.0824 | 0.0002 | 0.0500 |
| rise | CLK=1 SE=1 SI=0 QN=1 | -0.0824 | -0.0824 | -0.0824 | -0.0825 | -0.0824 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 SI=1 QN=0 | -0.0828 | -0.0830 | -0.0829 | -0.0828 | -0.0830 | 0.0002 | 0.0500 |
| rise | CLK=1 SE=1 SI=1 QN=1 | -0.0832 | -0.0832 | -0.0832 | -0.0831 | -0.0830 | 0.0002 | 0.0500 |

### SDFHx1_ASAP7_75t_R SI

| edge | state | own fJ | ten cycles fJ | SE last fJ | D last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 SE=0 D=0 QN=0 | 0.1290 | 0.1289 | 0.1297 | 0.1295 | 0.1229 | 0.0068 | 0.0500 |
| fall | CLK=0 SE=0 D=0 QN=1 | 0.1174 | 0.1175 | 0.1279 | 0.1279 | 0.1202 | 0.0106 | 0.0500 |
| fall | CLK=0 SE=0 D=1 QN=0 | 0.0187 | 0.0183 | 0.0187 | 0.0186 | 0.0183 | 0.0004 | 0.0500 |
| fall | CLK=0 SE=0 D=1 QN=1 | 0.0186 | not applicable | not applicable | 0.0186 | 0.0183 | 0.0003 | 0.0500 |
| fall | CLK=0 SE=1 D=0 QN=0 | 0.5997 | 0.6151 | 0.5998 | 0.6060 | 0.6278 | 0.0281 | 0.0500 |
| fall | CLK=0 SE=1 D=0 QN=1 | 0.5545 | not applicable | 0.5546 | not applicable | 0.5925 | 0.0379 | 0.0500 |
| fall | CLK=0 SE=1 D=1 QN=0 | 0.6524 | 0.6676 | 0.6536 | 0.6586 | 0.6805 | 0.0282 | 0.0500 |
| fall | CLK=0 SE=1 D=1 QN=1 | 0.6073 | not applicable | 0.6073 | 0.6073 | 0.6453 | 0.0380 | 0.0500 |
| fall | CLK=1 SE=0 D=0 QN=0 | 0.1104 | 0.1103 | 0.1106 | 0.1105 | 0.1103 | 0.0003 | 0.0500 |
| fall | CLK=1 SE=0 D=0 QN=1 | 0.1099 | 0.1099 | 0.1099 | 0.1099 | 0.1099 | 0.0001 | 0.0500 |
| fall | CLK=1 SE=0 D=1 QN=0 | 0.0241 | 0.0242 | 0.0241 | 0.0240 | 0.0238 | 0.0004 | 0.0500 |
| fall | CLK=1 SE=0 D=1 QN=1 | 0.0279 | not applicable | not applicable | 0.0261 | 0.0259 | 0.0020 | 0.0500 |
| fall | CLK=1 SE=1 D=0 QN=0 | 0.1803 | 0.1931 | 0.1803 | 0.1847 | 0.1838 | 0.0128 | 0.0500 |
| fall | CLK=1 SE=1 D=0 QN=1 | 0.0836 | not applicable | 0.0829 | not applicable | 0.0962 | 0.0133 | 0.0500 |
| fall | CLK=1 SE=1 D=1 QN=0 | 0.1803 | 0.1931 | 0.1803 | 0.1847 | 0.1836 | 0.0128 | 0.0500 |
| fall | CLK=1 SE=1 D=1 QN=1 | 0.0808 | not applicable | 0.0699 | 0.0824 | 0.0951 | 0.0252 | 0.0500 |
| rise | CLK=0 SE=0 D=0 QN=0 | -0.1121 | not applicable | not applicable | -0.1144 | -0.1152 | 0.0032 | 0.0500 |
| rise | CLK=0 SE=0 D=0 QN=1 | -0.1175 | -0.1175 | -0.1132 | -0.1153 | -0.1153 | 0.0043 | 0.0500 |
| rise | CLK=0 SE=0 D=1 QN=0 | -0.0152 | -0.0143 | -0.0107 | -0.0108 | -0.0163 | 0.0057 | 0.0500 |
| rise | CLK=0 SE=0 D=1 QN=1 | -0.0093 | -0.0093 | -0.0093 | -0.0093 | -0.0164 | 0.0071 | 0.0500 |
| rise | CLK=0 SE=1 D=0 QN=0 | 0.2462 | not applicable | 0.2462 | 0.2462 | 0.2499 | 0.0037 | 0.0500 |
| rise | CLK=0 SE=1 D=0 QN=1 | 0.2542 | 0.2558 | 0.2569 | 0.2546 | 0.2567 | 0.0028 | 0.0500 |
| rise | CLK=0 SE=1 D=1 QN=0 | 0.2499 | not applicable | 0.2499 | not applicable | 0.2535 | 0.0036 | 0.0500 |
| rise | CLK=0 SE=1 D=1 QN=1 | 0.2577 | 0.2595 | 0.2577 | 0.2615 | 0.2605 | 0.0038 | 0.0500 |
| rise | CLK=1 SE=0 D=0 QN=0 | -0.1108 | not applicable | not applicable | -0.1107 | -0.1109 | 0.0002 | 0.0500 |
| rise | CLK=1 SE=0 D=0 QN=1 | -0.1109 | -0.1109 | -0.1110 | -0.1109 | -0.1109 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=0 D=1 QN=0 | -0.0229 | -0.0233 | -0.0229 | -0.0229 | -0.0231 | 0.0004 | 0.0500 |
| rise | CLK=1 SE=0 D=1 QN=1 | -0.0488 | -0.0487 | -0.0486 | -0.0536 | -0.0497 | 0.0050 | 0.0500 |
| rise | CLK=1 SE=1 D=0 QN=0 | -0.0785 | not applicable | -0.0786 | -0.0786 | -0.0787 | 0.0002 | 0.0500 |
| rise | CLK=1 SE=1 D=0 QN=1 | -0.0794 | -0.0795 | -0.0794 | -0.0794 | -0.0795 | 0.0001 | 0.0500 |
| rise | CLK=1 SE=1 D=1 QN=0 | -0.0761 | not applicable | -0.0761 | not applicable | -0.0764 | 0.0003 | 0.0500 |
| rise | CLK=1 SE=1 D=1 QN=1 | -0.0775 | -0.0776 | -0.0775 | -0.0776 | -0.0776 | 0.0001 | 0.0500 |

### ICGx1_ASAP7_75t_R ENA

| edge | state | own fJ | ten cycles fJ | SE last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|
| fall | SE=0 CLK=0 GCLK=0 | 0.8835 | 0.8892 | 0.8851 | 0.8879 | 0.0058 | 0.0500 |
| fall | SE=0 CLK=1 GCLK=0 | 0.3522 | not applicable | not applicable | 0.3549 | 0.0027 | 0.0500 |
| fall | SE=0 CLK=1 GCLK=1 | 0.3835 | 0.3865 | 0.3848 | 0.3838 | 0.0030 | 0.0500 |
| fall | SE=1 CLK=0 GCLK=0 | 0.0008 | 0.0003 | 0.0008 | 0.0003 | 0.0006 | 0.0500 |
| fall | SE=1 CLK=1 GCLK=0 | 0.0008 | not applicable | 0.0008 | 0.0003 | 0.0005 | 0.0500 |
| fall | SE=1 CLK=1 GCLK=1 | 0.0005 | 0.0003 | 0.0005 | 0.0003 | 0.0002 | 0.0500 |
| rise | SE=0 CLK=0 GCLK=0 | 0.7701 | 0.7820 | 0.7701 | 0.7834 | 0.0133 | 0.0500 |
| rise | SE=0 CLK=1 GCLK=0 | 0.0716 | 0.0775 | 0.0716 | 0.0863 | 0.0147 | 0.0500 |
| rise | SE=0 CLK=1 GCLK=1 | 0.0371 | not applicable | 0.0370 | 0.0472 | 0.0101 | 0.0500 |
| rise | SE=1 CLK=0 GCLK=0 | 0.0001 | -0.0002 | 0.0007 | -0.0002 | 0.0009 | 0.0500 |
| rise | SE=1 CLK=1 GCLK=0 | 0.0001 | -0.0002 | 0.0006 | -0.0002 | 0.0008 | 0.0500 |
| rise | SE=1 CLK=1 GCLK=1 | -0.0001 | -0.0002 | -0.0001 | -0.0002 | 0.0002 | 0.0500 |

### ICGx1_ASAP7_75t_R SE

| edge | state | own fJ | ten cycles fJ | ENA last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|
| fall | ENA=0 CLK=0 GCLK=0 | 0.9213 | 0.9296 | 0.9230 | 0.9299 | 0.0086 | 0.0500 |
| fall | ENA=0 CLK=1 GCLK=0 | 0.3885 | not applicable | not applicable | 0.3969 | 0.0084 | 0.0500 |
| fall | ENA=0 CLK=1 GCLK=1 | 0.4213 | 0.4269 | 0.4226 | 0.4259 | 0.0055 | 0.0500 |
| fall | ENA=1 CLK=0 GCLK=0 | 0.0414 | 0.0433 | 0.0550 | 0.0450 | 0.0136 | 0.0500 |
| fall | ENA=1 CLK=1 GCLK=0 | 0.0402 | not applicable | 0.0550 | 0.0451 | 0.0148 | 0.0500 |
| fall | ENA=1 CLK=1 GCLK=1 | 0.0410 | 0.0433 | 0.0558 | 0.0451 | 0.0148 | 0.0500 |
| rise | ENA=0 CLK=0 GCLK=0 | 0.7682 | 0.7802 | 0.7682 | 0.7815 | 0.0133 | 0.0500 |
| rise | ENA=0 CLK=1 GCLK=0 | 0.0712 | 0.0772 | 0.0712 | 0.0858 | 0.0146 | 0.0500 |
| rise | ENA=0 CLK=1 GCLK=1 | 0.0368 | not applicable | 0.0368 | 0.0469 | 0.0101 | 0.0500 |
| rise | ENA=1 CLK=0 GCLK=0 | -0.0375 | -0.0379 | -0.0370 | -0.0379 | 0.0009 | 0.0500 |
| rise | ENA=1 CLK=1 GCLK=0 | -0.0375 | -0.0378 | -0.0371 | -0.0379 | 0.0008 | 0.0500 |
| rise | ENA=1 CLK=1 GCLK=1 | -0.0377 | -0.0379 | -0.0378 | -0.0379 | 0.0002 | 0.0500 |

### DFFASRHQNx1_ASAP7_75t_R D

| edge | state | own fJ | ten cycles fJ | RESETN last fJ | SETN last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 RESETN=0 SETN=0 QN=0 | 0.3700 | 0.3730 | 0.3710 | 0.3719 | 0.3768 | 0.0068 | 0.0500 |
| fall | CLK=0 RESETN=0 SETN=1 QN=1 | 0.5774 | 0.5803 | 0.5793 | 0.5785 | 0.5844 | 0.0070 | 0.0500 |
| fall | CLK=0 RESETN=1 SETN=0 QN=0 | 0.3738 | 0.3767 | 0.3748 | 0.3828 | 0.3807 | 0.0089 | 0.0500 |
| fall | CLK=0 RESETN=1 SETN=1 QN=0 | 0.6174 | 0.6273 | 0.6194 | 0.6186 | 0.6234 | 0.0098 | 0.0500 |
| fall | CLK=0 RESETN=1 SETN=1 QN=1 | 0.5648 | not applicable | 0.5675 | not applicable | 0.5804 | 0.0157 | 0.0500 |
| fall | CLK=1 RESETN=0 SETN=0 QN=0 | 0.0976 | 0.0996 | 0.0978 | 0.0975 | 0.0969 | 0.0027 | 0.0500 |
| fall | CLK=1 RESETN=0 SETN=1 QN=1 | 0.0976 | 0.0995 | 0.0984 | 0.0977 | 0.0969 | 0.0027 | 0.0500 |
| fall | CLK=1 RESETN=1 SETN=0 QN=0 | 0.0969 | 0.0989 | 0.0972 | 0.0969 | 0.0964 | 0.0025 | 0.0500 |
| fall | CLK=1 RESETN=1 SETN=1 QN=0 | 0.0968 | 0.0988 | 0.0983 | 0.0969 | 0.0964 | 0.0025 | 0.0500 |
| fall | CLK=1 RESETN=1 SETN=1 QN=1 | 0.0852 | not applicable | 0.0975 | not applicable | 0.0893 | 0.0123 | 0.0500 |
| rise | CLK=0 RESETN=0 SETN=0 QN=0 | 0.1402 | 0.1422 | 0.1473 | 0.1475 | 0.1472 | 0.0072 | 0.0500 |
| rise | CLK=0 RESETN=0 SETN=1 QN=1 | 0.3478 | 0.3496 | 0.3550 | 0.3550 | 0.3553 | 0.0074 | 0.0500 |
| rise | CLK=0 RESETN=1 SETN=0 QN=0 | 0.1344 | 0.1343 | 0.1345 | 0.1346 | 0.1407 | 0.0064 | 0.0500 |
| rise | CLK=0 RESETN=1 SETN=1 QN=0 | 0.3796 | not applicable | not applicable | 0.3798 | 0.3871 | 0.0075 | 0.0500 |
| rise | CLK=0 RESETN=1 SETN=1 QN=1 | 0.3813 | 0.3847 | 0.3884 | 0.3890 | 0.3883 | 0.0077 | 0.0500 |
| rise | CLK=1 RESETN=0 SETN=0 QN=0 | -0.0507 | -0.0476 | -0.0412 | -0.0416 | -0.0419 | 0.0095 | 0.0500 |
| rise | CLK=1 RESETN=0 SETN=1 QN=1 | -0.0505 | -0.0475 | -0.0412 | -0.0411 | -0.0418 | 0.0094 | 0.0500 |
| rise | CLK=1 RESETN=1 SETN=0 QN=0 | -0.0478 | -0.0478 | -0.0478 | -0.0478 | -0.0496 | 0.0018 | 0.0500 |
| rise | CLK=1 RESETN=1 SETN=1 QN=0 | -0.0806 | not applicable | not applicable | -0.0488 | -0.0496 | 0.0318 | 0.0500 |
| rise | CLK=1 RESETN=1 SETN=1 QN=1 | -0.0507 | -0.0476 | -0.0414 | -0.0499 | -0.0419 | 0.0093 | 0.0500 |

### DFFASRHQNx1_ASAP7_75t_R RESETN

| edge | state | own fJ | ten cycles fJ | D last fJ | SETN last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 D=0 SETN=0 QN=0 | 0.2612 | 0.2613 | 0.2612 | 0.2686 | 0.2583 | 0.0103 | 0.0500 |
| fall | CLK=0 D=0 SETN=1 QN=1 | 0.1002 | 0.1001 | 0.1012 | 0.1007 | 0.1001 | 0.0011 | 0.0500 |
| fall | CLK=0 D=1 SETN=0 QN=0 | 0.2601 | 0.2656 | 0.2601 | 0.2674 | 0.2598 | 0.0076 | 0.0500 |
| fall | CLK=0 D=1 SETN=1 QN=1 | 0.1028 | not applicable | 0.1027 | not applicable | 0.1083 | 0.0056 | 0.0500 |
| fall | CLK=1 D=0 SETN=0 QN=0 | 0.4771 | 0.4771 | 0.4771 | 0.4779 | 0.4898 | 0.0127 | 0.0500 |
| fall | CLK=1 D=0 SETN=1 QN=1 | 0.1068 | 0.1066 | 0.1067 | 0.1076 | 0.1066 | 0.0011 | 0.0500 |
| fall | CLK=1 D=1 SETN=0 QN=0 | 0.4804 | 0.4846 | 0.4817 | 0.4899 | 0.4905 | 0.0100 | 0.0500 |
| fall | CLK=1 D=1 SETN=1 QN=1 | 0.1068 | not applicable | 0.1062 | not applicable | 0.1065 | 0.0006 | 0.0500 |
| rise | CLK=0 D=0 SETN=0 QN=0 | 0.0660 | 0.0693 | 0.0716 | 0.0773 | 0.0732 | 0.0113 | 0.0500 |
| rise | CLK=0 D=0 SETN=1 QN=1 | -0.0996 | -0.0996 | -0.0986 | -0.0996 | -0.0998 | 0.0012 | 0.0500 |
| rise | CLK=0 D=1 SETN=0 QN=0 | 0.0719 | 0.0751 | 0.0765 | 0.0831 | 0.0791 | 0.0112 | 0.0500 |
| rise | CLK=0 D=1 SETN=1 QN=1 | -0.0739 | -0.0706 | -0.0740 | -0.0739 | -0.0742 | 0.0036 | 0.0500 |
| rise | CLK=1 D=0 SETN=0 QN=0 | 0.2479 | 0.2513 | 0.2516 | 0.2579 | 0.2564 | 0.0100 | 0.0500 |
| rise | CLK=1 D=0 SETN=1 QN=1 | -0.1058 | -0.1060 | -0.1060 | -0.1058 | -0.1062 | 0.0004 | 0.0500 |
| rise | CLK=1 D=1 SETN=0 QN=0 | 0.2473 | 0.2506 | 0.2506 | 0.2577 | 0.2558 | 0.0104 | 0.0500 |
| rise | CLK=1 D=1 SETN=1 QN=1 | -0.1049 | -0.1059 | -0.1058 | -0.1057 | -0.1062 | 0.0013 | 0.0500 |

### DFFASRHQNx1_ASAP7_75t_R SETN

| edge | state | own fJ | ten cycles fJ | D last fJ | RESETN last fJ | settled fJ | spread fJ | bound fJ |
|---|---|---|---|---|---|---|---|---|
| fall | CLK=0 D=0 RESETN=1 QN=0 | 0.4056 | not applicable | 0.4054 | not applicable | 0.4044 | 0.0012 | 0.0500 |
| fall | CLK=0 D=1 RESETN=1 QN=0 | 0.1679 | 0.1677 | 0.1678 | 0.1685 | 0.1678 | 0.0008 | 0.0500 |
| fall | CLK=1 D=0 RESETN=1 QN=0 | 0.1751 | not applicable | 0.1747 | not applicable | 0.1745 | 0.0006 | 0.0500 |
| fall | CLK=1 D=1 RESETN=1 QN=0 | 0.1747 | 0.1744 | 0.1746 | 0.1762 | 0.1744 | 0.0017 | 0.0500 |
| rise | CLK=0 D=0 RESETN=1 QN=0 | 0.0807 | 0.0816 | 0.0837 | 0.0838 | 0.0805 | 0.0033 | 0.0500 |
| rise | CLK=0 D=1 RESETN=1 QN=0 | -0.1672 | -0.1674 | -0.1673 | -0.1672 | -0.1675 | 0.0003 | 0.0500 |
| rise | CLK=1 D=0 RESETN=1 QN=0 | -0.1733 | -0.1732 | -0.1732 | -0.1732 | -0.1747 | 0.0015 | 0.0500 |
| rise | CLK=1 D=1 RESETN=1 QN=0 | -0.1742 | -0.1745 | -0.1743 | -0.1740 | -0.1746 | 0.0006 | 0.0500 |
