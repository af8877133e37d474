# Driver: limited on-level settled slowly

Cause: the follower MF's gate was bootstrapped through its own Cgs, so VGL settled over ~35 ns.
Fix (partial): 5 pF from the follower's gate node to w and a 20 pF VGL reservoir to w; settling is still tens of ns
(open item of the driver).
