// ------------------------------------------------------------------------------
// codes_sequence.svh : code pairs of the codes testbench
// ------------------------------------------------------------------------------

// (63,0) is the phase reference and is held two symbols, because the strobe generator
// may miss the first symbol after reset; (32,0) is held two symbols for its efficiency window
localparam int SEQUENCE_LENGTH = 9;

function automatic logic [13:0] sequence_code(input int step);
    case (step)
        0, 1:    return pair( 63,   0);
        2:       return pair(  0,  63);
        3:       return pair( 31,  31);
        4:       return pair( 17, -20);
        5:       return pair(-20,  17);
        6:       return pair(-20, -17);
        default: return pair( 32,   0);
    endcase
endfunction
