// Run-time values of the model, one +name=value argument each
package arguments;

  function automatic real value(input string name);
    real result;
    if (!$value$plusargs({name, "=%f"}, result))
      $fatal(1, "model: no value for +%s", name);
    return result;
  endfunction

  function automatic integer count(input string name);
    integer result;
    if (!$value$plusargs({name, "=%d"}, result))
      $fatal(1, "model: no value for +%s", name);
    return result;
  endfunction

  function automatic string text(input string name);
    string result;
    if (!$value$plusargs({name, "=%s"}, result))
      $fatal(1, "model: no value for +%s", name);
    return result;
  endfunction

endpackage
