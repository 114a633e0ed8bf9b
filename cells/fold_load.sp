.subckt fold_load ifp ifn vss
xrp ifp vss vss rppd w=1u l=30u b=0   ; 8k, well above the 1.3k the tank puts across the IF node
xrn ifn vss vss rppd w=1u l=30u b=0
.ends fold_load
