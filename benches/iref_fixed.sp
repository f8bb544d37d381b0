* REFERENCE CURRENT, 1 uA behind 100 MOhm and 1 pF
iref 0 iref 1u
rref iref 0 100meg
cref iref 0 1p
