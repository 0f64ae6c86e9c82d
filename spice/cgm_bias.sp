* constant-gm bias: beta multiplier, 2 uA a branch at tt

.subckt cgm_bias vdd vss pd_n nbias pbias
* core
Nn1 nbias nbias vss vss nmos_lvt nfin=2 l=40n  ; reference diode, sets the mirror convention
Nn2 pbias nbias ns vss nmos_lvt nfin=8 l=40n  ; 4x the diode, beta ratio of the multiplier
Rs ns vss {22.5k*rspread}  ; sets 2 uA at tt
Np1 nbias pbias vdd vdd pmos_lvt nfin=2 l=40n  ; equal mirror, branch currents match
Np2 pbias pbias vdd vdd pmos_lvt nfin=2 l=40n  ; diode, the pbias convention

* start-up: kick pbias low while nbias sits near ground
Npk kick nbias vdd vdd pmos_rvt nfin=1 l=200n  ; long and weak, the sensing load
Nnk kick nbias vss vss nmos_lvt nfin=2 l=20n  ; pulls kick low once nbias is up
Nst pbias kick sten vss nmos_lvt nfin=1 l=20n  ; kick device, a few uA at most
Nsten sten pd_n vss vss nmos_lvt nfin=2 l=20n  ; no kick while powered down

* power-down
Npdn nbias pdb vss vss nmos_lvt nfin=2 l=20n  ; holds nbias at ground
Npdp pbias pd_n vdd vdd pmos_lvt nfin=2 l=20n  ; holds pbias at vdd
Npdi pdb pd_n vdd vdd pmos_lvt nfin=1 l=20n  ; pd_n inverter, minimum
Npdj pdb pd_n vss vss nmos_lvt nfin=1 l=20n  ; pd_n inverter, minimum

Cw_nbias nbias vss {cwire*cspread}
Cw_pbias pbias vss {cwire*cspread}
Cw_ns ns vss {cwire*cspread}
Cw_kick kick vss {cwire*cspread}
Cw_sten sten vss {cwire*cspread}
Cw_pdb pdb vss {cwire*cspread}
.ends cgm_bias
