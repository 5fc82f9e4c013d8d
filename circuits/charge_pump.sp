.subckt charge_pump vdd vss up upb dn dnb iref icp4 icp3 icp2 icp1 icp0 en vctrl

* REFERENCE MIRROR
* The iref node sits one gate-source voltage above vss. Its cascode holds the bottom
* device at the same drain voltage as the output sinks, so the mirror ratio holds at low vctrl.
Nnrefc iref vcasn refs vss nmos_rvt l=20n nfin=20 $ 10 uA at 0.5 uA a fin, as every cascode
Nnrefs refs iref vss vss nmos_rvt l=20n nfin=80 $ five units of 2 uA at 0.125 uA a fin, as every sink

* CASCODE BIAS
* Each cascode gate is one matched gate-source voltage plus 2 uA x 50k above the
* source rail, so the device under it keeps 100 mV of drain voltage at every corner.
Nnbp vcasp iref vss vss nmos_rvt l=20n nfin=16 $ one unit, 2 uA
Rbp vcasp pdiode {50k*rscale} $ 100 mV of source drain voltage at 2 uA
Npbd pdiode pdiode vdd vdd pmos_rvt l=20n nfin=4 $ density of the pmos cascodes
Npbn vcasn pdiode vdd vdd pmos_rvt l=20n nfin=4 $ one unit, 2 uA
Rbn vcasn ndiode {50k*rscale} $ 100 mV of sink drain voltage at 2 uA
Nnbd ndiode ndiode vss vss nmos_rvt l=20n nfin=4 $ density of the nmos cascodes
Cd_vcasp vcasp vdd {50f*cscale} $ holds the cascode gates through switching
Cd_vcasn vcasn vss {50f*cscale} $ holds the cascode gates through switching

* REPLICA AMPLIFIER
* Complementary pairs share one 16 uA tail, so the amplifier works over the whole window.
* Above ndiode the nmos pair takes the tail, below it the switch hands the tail to the pmos
* pair through a mirror. With an nmos pair alone the up current fell 23% at vctrl = 0.2 V
* at ss and -40 C.
* Each pair is ratioed 1:3, so its vbp side takes a quarter of the tail with no input
* difference. The vbp diode then has four times its balance current in reach, which covers
* the threshold offsets between it and the replica at -40 C. The vctrl side pulls on vbp,
* so the loop is a single pole at the replica node.
Nntail tail iref vss vss nmos_rvt l=20n nfin=128 $ eight units, 16 uA
Nnswitch pswitch ndiode tail vss nmos_slvt l=20n nfin=64 $ as strong as the pair, crossover near vctrl = ndiode
Npswitch pswitch pswitch vdd vdd pmos_rvt l=20n nfin=32 $ 16 uA, 0.5 uA a fin
Nptail ptail pswitch vdd vdd pmos_rvt l=20n nfin=32 $ mirrors the switch current into the pmos pair
Nnampc vbp vctrl tail vss nmos_slvt l=20n nfin=16 $ one part, slvt covers vctrl from ndiode to vdd - 0.2 V
Nnampr ampload vrep tail vss nmos_slvt l=20n nfin=48 $ three parts
Nppampr pampr vrep ptail vdd pmos_slvt l=20n nfin=16 $ one part, slvt covers vctrl from 0.2 V to ndiode
Nppampc pampc vctrl ptail vdd pmos_slvt l=20n nfin=48 $ three parts
Nnpampr pampr pampr vss vss nmos_slvt l=20n nfin=8 $ slvt diode keeps the pmos pair saturated at vctrl 0.2 V
Nnpampc pampc pampc vss vss nmos_slvt l=20n nfin=24 $ density of Nnpampr
Nnfoldc vbp pampr vss vss nmos_slvt l=20n nfin=8 $ vrep side of the pmos pair pulls on vbp
Nnfoldr ampload pampc vss vss nmos_slvt l=20n nfin=24 $ density of Nnfoldc
Npampr ampload ampload vdd vdd pmos_slvt l=20n nfin=96 $ density of Npvbp
Npvbp vbp vbp vdd vdd pmos_slvt l=20n nfin=32 $ 0.125 uA a fin at balance, as every pmos source

* REPLICA BRANCH
* The replica is a full copy of the code-16 pump, because its threshold offsets reach the
* up current directly and set the static phase error.
Nprs prep1 vbp vdd vdd pmos_slvt l=20n nfin=400 $ 25 units, as the code-16 pump
Nprc prep2 vcasp prep1 vdd pmos_rvt l=20n nfin=100 $ cascode, 25 units
Nprw vrep vss prep2 vdd pmos_slvt l=20n nfin=16 $ always-on copy of Npswu
Nnrw vrep vdd nrep2 vss nmos_slvt l=20n nfin=16 $ always-on copy of Nnswd
Nnrc nrep2 vcasn nrep1 vss nmos_rvt l=20n nfin=100 $ cascode, 25 units
Nnrs nrep1 iref vss vss nmos_rvt l=20n nfin=400 $ 25 units, 50 uA
Crep vrep vss {1p*cscale} $ dominant pole, 1.3 ns settling with no overshoot

* CODE AND ENABLE
Npen enb en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnen enb en vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn4a selb4 icp4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn4b selb4 en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn4a selb4 icp4 n4 vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn4b n4 en vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npi4 sel4 selb4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nni4 sel4 selb4 vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn3a selb3 icp3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn3b selb3 en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn3a selb3 icp3 n3 vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn3b n3 en vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npi3 sel3 selb3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nni3 sel3 selb3 vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn2a selb2 icp2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn2b selb2 en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn2a selb2 icp2 n2 vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn2b n2 en vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npi2 sel2 selb2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nni2 sel2 selb2 vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn1a selb1 icp1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn1b selb1 en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn1a selb1 icp1 n1 vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn1b n1 en vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npi1 sel1 selb1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nni1 sel1 selb1 vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn0a selb0 icp0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Npn0b selb0 en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn0a selb0 icp0 n0 vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Nnn0b n0 en vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic
Npi0 sel0 selb0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static code logic
Nni0 sel0 selb0 vss vss nmos_rvt l=20n nfin=1 $ minimum, static code logic

* CASCODE GATE SELECT
* A segment is turned off at its cascode gates, so the code costs no series headroom.
Nngn9 gn9 en vcasn vss nmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Nnzn9 gn9 enb vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Npgp9 gp9 enb vcasp vdd pmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Npzp9 gp9 en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Nngn4 gn4 sel4 vcasn vss nmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Nnzn4 gn4 selb4 vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Npgp4 gp4 selb4 vcasp vdd pmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Npzp4 gp4 sel4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Nngn3 gn3 sel3 vcasn vss nmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Nnzn3 gn3 selb3 vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Npgp3 gp3 selb3 vcasp vdd pmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Npzp3 gp3 sel3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Nngn2 gn2 sel2 vcasn vss nmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Nnzn2 gn2 selb2 vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Npgp2 gp2 selb2 vcasp vdd pmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Npzp2 gp2 sel2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Nngn1 gn1 sel1 vcasn vss nmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Nnzn1 gn1 selb1 vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Npgp1 gp1 selb1 vcasp vdd pmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Npzp1 gp1 sel1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Nngn0 gn0 sel0 vcasn vss nmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Nnzn0 gn0 selb0 vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the gate off
Npgp0 gp0 selb0 vcasp vdd pmos_rvt l=20n nfin=1 $ minimum, passes gate charge only
Npzp0 gp0 sel0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, holds the gate off

* UP SOURCES
Npus9 ua9 vbp vdd vdd pmos_slvt l=20n nfin=144 $ base, 9 units
Npuc9 pup gp9 ua9 vdd pmos_rvt l=20n nfin=36 $ cascode, 9 units
Npus4 ua4 vbp vdd vdd pmos_slvt l=20n nfin=256 $ bit 4, 16 units
Npuc4 pup gp4 ua4 vdd pmos_rvt l=20n nfin=64 $ cascode, 16 units
Npus3 ua3 vbp vdd vdd pmos_slvt l=20n nfin=128 $ bit 3, 8 units
Npuc3 pup gp3 ua3 vdd pmos_rvt l=20n nfin=32 $ cascode, 8 units
Npus2 ua2 vbp vdd vdd pmos_slvt l=20n nfin=64 $ bit 2, 4 units
Npuc2 pup gp2 ua2 vdd pmos_rvt l=20n nfin=16 $ cascode, 4 units
Npus1 ua1 vbp vdd vdd pmos_slvt l=20n nfin=32 $ bit 1, 2 units
Npuc1 pup gp1 ua1 vdd pmos_rvt l=20n nfin=8 $ cascode, 2 units
Npus0 ua0 vbp vdd vdd pmos_slvt l=20n nfin=16 $ bit 0, 1 unit
Npuc0 pup gp0 ua0 vdd pmos_rvt l=20n nfin=4 $ cascode, 1 unit

* DOWN SINKS
Nnds9 da9 iref vss vss nmos_rvt l=20n nfin=144 $ base, 9 units
Nndc9 ndn gn9 da9 vss nmos_rvt l=20n nfin=36 $ cascode, 9 units
Nnds4 da4 iref vss vss nmos_rvt l=20n nfin=256 $ bit 4, 16 units
Nndc4 ndn gn4 da4 vss nmos_rvt l=20n nfin=64 $ cascode, 16 units
Nnds3 da3 iref vss vss nmos_rvt l=20n nfin=128 $ bit 3, 8 units
Nndc3 ndn gn3 da3 vss nmos_rvt l=20n nfin=32 $ cascode, 8 units
Nnds2 da2 iref vss vss nmos_rvt l=20n nfin=64 $ bit 2, 4 units
Nndc2 ndn gn2 da2 vss nmos_rvt l=20n nfin=16 $ cascode, 4 units
Nnds1 da1 iref vss vss nmos_rvt l=20n nfin=32 $ bit 1, 2 units
Nndc1 ndn gn1 da1 vss nmos_rvt l=20n nfin=8 $ cascode, 2 units
Nnds0 da0 iref vss vss nmos_rvt l=20n nfin=16 $ bit 0, 1 unit
Nndc0 ndn gn0 da0 vss nmos_rvt l=20n nfin=4 $ cascode, 1 unit

* SWITCHES
* The sources are steered, never stopped, so their inner nodes and vbp see no kick. The
* idle currents meet at the dump node, which a follower holds at vctrl, so each drain node
* sits at the same voltage in both states and no charge is lost at a switch-over.
Npswu vctrl upb pup vdd pmos_slvt l=20n nfin=16 $ 40 mV drop at 50 uA
Npdmu dump up pup vdd pmos_slvt l=20n nfin=16 $ matches Npswu
Nnswd vctrl dn ndn vss nmos_slvt l=20n nfin=16 $ 40 mV drop at 50 uA
Nndmd dump dnb ndn vss nmos_slvt l=20n nfin=16 $ matches Nnswd

* DUMP FOLLOWER
* The follower only carries the idle up-down mismatch. Cdump takes the charge of a one-sided
* pulse, 80 uA for 1 ns moves it by 40 mV. Its complementary pairs share one tail through a
* switch, as in the replica amplifier.
Nnftail ftail iref vss vss nmos_rvt l=20n nfin=128 $ eight units, 16 uA covers a 30% mismatch
Nnfswitch pfswitch ndiode ftail vss nmos_slvt l=20n nfin=64 $ as strong as the pair
Npfswitch pfswitch pfswitch vdd vdd pmos_rvt l=20n nfin=32 $ 16 uA, 0.5 uA a fin
Npftail pftail pfswitch vdd vdd pmos_rvt l=20n nfin=32 $ mirrors the switch current into the pmos pair
Nnfin fload vctrl ftail vss nmos_slvt l=20n nfin=32 $ slvt covers vctrl from ndiode to vdd - 0.2 V
Nnfout dump dump ftail vss nmos_slvt l=20n nfin=32 $ matches Nnfin
Npfload fload fload vdd vdd pmos_slvt l=20n nfin=16 $ mirror, 0.5 uA a fin
Npfmirror dump fload vdd vdd pmos_slvt l=20n nfin=16 $ mirror, 0.5 uA a fin
Npfin nfload vctrl pftail vdd pmos_slvt l=20n nfin=32 $ slvt covers vctrl from 0.2 V to ndiode
Npfout dump dump pftail vdd pmos_slvt l=20n nfin=32 $ matches Npfin
Nnfload nfload nfload vss vss nmos_slvt l=20n nfin=16 $ mirror, 0.5 uA a fin
Nnfmirror dump nfload vss vss nmos_slvt l=20n nfin=16 $ mirror, 0.5 uA a fin
Cdump dump vss {2p*cscale} $ dominant pole, near 20 MHz

* WIRE LOAD
Cw_vctrl vctrl vss {cwire}
Cw_refs refs vss {cwire}
Cw_vpc vcasp vss {cwire}
Cw_vpd pdiode vss {cwire}
Cw_vnc vcasn vss {cwire}
Cw_vnd ndiode vss {cwire}
Cw_tail tail vss {cwire}
Cw_ptail ptail vss {cwire}
Cw_pampr pampr vss {cwire}
Cw_pampc pampc vss {cwire}
Cw_pswitch pswitch vss {cwire}
Cw_ampr ampload vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_prep1 prep1 vss {cwire}
Cw_prep2 prep2 vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_nrep2 nrep2 vss {cwire}
Cw_nrep1 nrep1 vss {cwire}
Cw_enb enb vss {cwire}
Cw_selb4 selb4 vss {cwire}
Cw_selb3 selb3 vss {cwire}
Cw_selb2 selb2 vss {cwire}
Cw_selb1 selb1 vss {cwire}
Cw_selb0 selb0 vss {cwire}
Cw_sel4 sel4 vss {cwire}
Cw_sel3 sel3 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_gn9 gn9 vss {cwire}
Cw_gn4 gn4 vss {cwire}
Cw_gn3 gn3 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn0 gn0 vss {cwire}
Cw_gp9 gp9 vss {cwire}
Cw_gp4 gp4 vss {cwire}
Cw_gp3 gp3 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp0 gp0 vss {cwire}
Cw_ua9 ua9 vss {cwire}
Cw_ua4 ua4 vss {cwire}
Cw_ua3 ua3 vss {cwire}
Cw_ua2 ua2 vss {cwire}
Cw_ua1 ua1 vss {cwire}
Cw_ua0 ua0 vss {cwire}
Cw_da9 da9 vss {cwire}
Cw_da4 da4 vss {cwire}
Cw_da3 da3 vss {cwire}
Cw_da2 da2 vss {cwire}
Cw_da1 da1 vss {cwire}
Cw_da0 da0 vss {cwire}
Cw_pup pup vss {cwire}
Cw_ndn ndn vss {cwire}
Cw_dump dump vss {cwire}
Cw_ftail ftail vss {cwire}
Cw_fload fload vss {cwire}
Cw_pftail pftail vss {cwire}
Cw_nfload nfload vss {cwire}
Cw_pfswitch pfswitch vss {cwire}

.ends charge_pump
