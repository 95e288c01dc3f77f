// ------------------------------------------------------------------------------
// codes_sequence.svh : code pairs of the codes testbench
// ------------------------------------------------------------------------------

// The first load after reset takes the allocator's first code, so step 0 is the first code
// that the cells take. (63,0) is the phase reference; (32,0) is held two symbols for its
// efficiency window, whose eight periods hold the load between the two.
localparam int SEQUENCE_LENGTH = 8;

function automatic logic [13:0] sequence_code(input int step);
    case (step)
        0:       return pair( 63,   0);
        1:       return pair(  0,  63);
        2:       return pair( 31,  31);
        3:       return pair( 17, -20);
        4:       return pair(-20,  17);
        5:       return pair(-20, -17);
        default: return pair( 32,   0);
    endcase
endfunction
