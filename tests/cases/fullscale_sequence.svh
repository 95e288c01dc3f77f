// ------------------------------------------------------------------------------
// fullscale_sequence.svh : code pairs of the fullscale testbench
// ------------------------------------------------------------------------------

// Each code is held two symbols and measured early in the second, once the T-match has
// settled: measured late in its first symbol instead, (0,63) read 0.05 dB lower one period
// earlier, so it was still settling. The load between the two (63,0) symbols lies inside
// the supply power window.
localparam int SEQUENCE_LENGTH = 4;

function automatic logic [13:0] sequence_code(input int step);
    case (step)
        0, 1:    return pair( 63,   0);
        default: return pair(  0,  63);
    endcase
endfunction
