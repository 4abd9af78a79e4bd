// Real-number model of the torrent-bridge channel
package model_pkg;
    `include "linear.svh"
    `include "table.svh"
    `include "params.svh"
    `include "loop_network.svh"
    `include "triangle.svh"
    `include "comparator.svh"
    `include "bridge.svh"
endpackage
