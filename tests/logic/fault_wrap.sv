// Fault-injecting wrapper between the March C- controller and the macro's model: it sits on the
// macro's pins and makes the memory behind it carry one functional fault, chosen at time 0:
//   +fault=none                     no fault
//   +fault=sa0 / sa1                stuck-at: bit fault_bit of word fault_word always stores 0 / 1
//   +fault=tfup / tfdown            transition fault: that bit cannot go 0 -> 1 / 1 -> 0
//   +fault=cfup / cfdown            inter-word idempotent coupling fault: a write that takes bit
//                                   fault_bit of the aggressor word fault_agg 0 -> 1 / 1 -> 0 sets
//                                   the same bit of the victim word fault_word to 1 / 0, where it
//                                   stays until the victim is written again
// with +fault_word=N, +fault_bit=N and, for the coupling faults, +fault_agg=N (a missing one is
// $fatal). Stuck-at and transition faults act on the data written into the model; the coupling
// fault acts on the read data, since the aggressor's write cannot reach the victim's word in the
// model: the wrapper keeps the victim's forced state and applies it to Q after each read of the
// victim (from the falling CLK edge of the read's cycle, before the controller samples Q).
// The wrapper takes A, WE and D at CLK's falling edge, as the macro's input latches do.
module fault_wrap (
    input  logic        CLK,
    // the controller's side
    input  logic [3:0]  A,
    input  logic        WE,
    input  logic [15:0] D,
    output logic [15:0] Q,
    // the model's side
    output logic [3:0]  A_m,
    output logic        WE_m,
    output logic [15:0] D_m,
    input  logic [15:0] Q_m
);
    typedef enum int {NONE, SA0, SA1, TFUP, TFDOWN, CFUP, CFDOWN} fault_t;
    fault_t     kind;
    int         word = 0, bitn = 0, agg = 0;
    logic [3:0] wa = 4'd0, ga = 4'd0;      // the faulty (victim) word and the aggressor word
    string      name;

    initial begin
        if (!$value$plusargs("fault=%s", name)) $fatal(1, "fault_wrap: +fault is missing");
        if (name == "none") kind = NONE;
        else if (name == "sa0") kind = SA0;
        else if (name == "sa1") kind = SA1;
        else if (name == "tfup") kind = TFUP;
        else if (name == "tfdown") kind = TFDOWN;
        else if (name == "cfup") kind = CFUP;
        else if (name == "cfdown") kind = CFDOWN;
        else $fatal(1, "fault_wrap: unknown fault '%s'", name);
        if (kind != NONE) begin
            if (!$value$plusargs("fault_word=%d", word)) $fatal(1, "fault_wrap: +fault_word is missing");
            if (!$value$plusargs("fault_bit=%d", bitn)) $fatal(1, "fault_wrap: +fault_bit is missing");
            if (word < 0 || word > 15 || bitn < 0 || bitn > 15)
                $fatal(1, "fault_wrap: word %0d or bit %0d out of range", word, bitn);
        end
        if (kind == CFUP || kind == CFDOWN) begin
            if (!$value$plusargs("fault_agg=%d", agg)) $fatal(1, "fault_wrap: +fault_agg is missing");
            if (agg < 0 || agg > 15 || agg == word)
                $fatal(1, "fault_wrap: aggressor %0d must be another word than %0d", agg, word);
        end
        wa = word[3:0];
        ga = agg[3:0];
    end

    // state of the faulty bit (transition faults), of the aggressor's bit and the victim's forcing
    // (coupling faults); 0 at power-up
    logic cell_s = 1'b0;      // the faulty bit's stored value, as the wrapper wrote it
    logic agg_s  = 1'b0;      // the aggressor's bit, as last written
    logic forced = 1'b0;      // the victim's bit has been set by the aggressor since its last write
    logic q_force = 1'b0;     // Q's bit is forced (the last read was of a forced victim)
    logic forced_value;
    assign forced_value = (kind == CFUP);

    // write side
    always_comb begin
        A_m = A;
        WE_m = WE;
        D_m = D;
        if (WE && A == wa) begin
            case (kind)
                SA0:    D_m[bitn] = 1'b0;
                SA1:    D_m[bitn] = 1'b1;
                TFUP:   D_m[bitn] = D[bitn] & cell_s;    // cannot rise
                TFDOWN: D_m[bitn] = D[bitn] | cell_s;    // cannot fall
                default: ;
            endcase
        end
    end

    // the operation the macro takes at CLK's fall; a read's forcing reaches Q from that fall
    // until the next read
    always_ff @(negedge CLK) begin
        if (!WE) q_force <= (A == wa) && forced;
        if (WE && A == wa) begin
            cell_s <= D_m[bitn];
            forced <= 1'b0;                            // the victim is written again
        end
        if (WE && A == ga && (kind == CFUP || kind == CFDOWN)) begin
            agg_s <= D[bitn];
            if (kind == CFUP && !agg_s && D[bitn]) forced <= 1'b1;
            if (kind == CFDOWN && agg_s && !D[bitn]) forced <= 1'b1;
        end
    end

    always_comb begin
        Q = Q_m;
        if (q_force) Q[bitn] = forced_value;
    end
endmodule
