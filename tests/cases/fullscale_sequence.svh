// ------------------------------------------------------------------------------
// fullscale_sequence.svh : code pairs of the fullscale testbench
// ------------------------------------------------------------------------------

// The first symbol after reset may pass unloaded, so (63,0) is held three symbols and
// (0,63) two. Each is measured early in its last symbol, once the T-match has settled,
// and the load between the last two (63,0) symbols lies inside the supply power window.
localparam int SEQUENCE_LENGTH = 5;

function automatic logic [13:0] sequence_code(input int step);
    case (step)
        0, 1, 2: return pair( 63,   0);
        default: return pair(  0,  63);
    endcase
endfunction
