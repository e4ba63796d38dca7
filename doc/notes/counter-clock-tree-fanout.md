# Clock root of the counter over the fanout limit

With clusters of 8 sinks and a buffer distance of 100 um, the clock tree's root buffer drove 16 loads, twice the kit's Liberty fanout limit of 8, which the slack figures do not show. With a cluster diameter of 60 um and a buffer distance of 60 um the routed counter has no slew, load or fanout violation at either corner, and the flow script prints that count for each corner.
