# Flow: layer adjustment fixed at the floorplan

We changed the layer adjustments in flow/fastroute.tcl and reran the flow from global routing on a copy of a finished run (the flow's `do-5_1_grt` and `do-5_2_route` targets). The global router printed exactly the same derated resources and congestion as before, and the detailed router the same violations.

The stock floorplan step sources FASTROUTE_TCL, and the adjustments are kept in the database that every later step loads, so global routing never reads the file again. A change of layer adjustment takes a rerun from the floorplan, which the global placement needs in any case, since its routability mode estimates congestion with the same adjustments. Every comparison of adjustments in the flow's routing-cost note was run from the floorplan on.
