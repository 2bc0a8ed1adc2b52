/* ============================================================================
   seq_faults.lib  cells that the logic form must refuse
   ============================================================================ */

library (seq_faults) {
  capacitive_load_unit (1,ff);
  cell (odd_function) {
    pin (Y) {
      direction : "output";
      function : "(A # B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (open_function) {
    pin (Y) {
      direction : "output";
      function : "!(A*B";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (no_function) {
    pin (Y) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (set_and_clear) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (SET_B) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      preset : "!SET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (tristate) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "!EN";
    }
    pin (A) {
      direction : "input";
    }
    pin (EN) {
      direction : "input";
    }
  }
}
