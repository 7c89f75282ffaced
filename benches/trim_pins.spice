* refbuf trim pins

* each pin through 100 Ohm; trim is the signed code, and a positive code raises VOUT
vtrim5 TRIM5_T 0 {vdd*(trim > 0 ? 1 : 0)}
rtrim5 TRIM5_T TRIM5 100
vtrim4 TRIM4_T 0 {vdd*(floor(abs(trim)/16) - 2*floor(abs(trim)/32))}
rtrim4 TRIM4_T TRIM4 100
vtrim3 TRIM3_T 0 {vdd*(floor(abs(trim)/8) - 2*floor(abs(trim)/16))}
rtrim3 TRIM3_T TRIM3 100
vtrim2 TRIM2_T 0 {vdd*(floor(abs(trim)/4) - 2*floor(abs(trim)/8))}
rtrim2 TRIM2_T TRIM2 100
vtrim1 TRIM1_T 0 {vdd*(floor(abs(trim)/2) - 2*floor(abs(trim)/4))}
rtrim1 TRIM1_T TRIM1 100
vtrim0 TRIM0_T 0 {vdd*(abs(trim) - 2*floor(abs(trim)/2))}
rtrim0 TRIM0_T TRIM0 100
