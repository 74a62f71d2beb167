* pd_model: photodiode bench model (bench side, not part of the IP).
* Photocurrent source from node iph (a current that the bench defines into it) in parallel with
* the junction's 150 fF, then 50 ohm series to the pad.  The bench drives photocurrent as
* "current flowing out of pd into the IP": a current source from gnd into node j.
* Usage:  Xpd pd j gnd pd_model   and   Iph gnd j <value>   (current into j, out of pd)
.subckt pd_model pd j gnd
Cj j gnd 150f
Rs j pd 50
.ends pd_model
