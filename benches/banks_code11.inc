* BANKS AT THE DEFAULT CODE
Xbank n1 n2 cp cn trim4 trim3 trim2 trim1 trim0 vdd 0 cap_trim
Vhigh high 0 {vdd}
Rtrim4 0 trim4 1k
Rtrim3 high trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 high trim1 1k
Rtrim0 high trim0 1k
