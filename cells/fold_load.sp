.subckt fold_load ifp ifn vss
xrp ifp vss vss rppd w=1u l=30u b=0   ; 7.8k, twice the 3.9k that the commutated tank puts across the IF node
xrn ifn vss vss rppd w=1u l=30u b=0
.ends fold_load
