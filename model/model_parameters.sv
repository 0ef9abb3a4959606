// Model parameters read from a file of "name value" lines given by +params=FILE.
package model_parameters;

    string asked [0:1023];
    int    asked_count = 0;

    function automatic string parameter_file();
        string path;
        if (!$value$plusargs("params=%s", path))
            path = "";
        return path;
    endfunction

    function automatic real parameter_value(input string name, input real default_value);
        string path, line, key;
        real   value;
        int    handle, fields, found;

        if (asked_count < 1024) begin
            asked[asked_count] = name;
            asked_count++;
        end

        path = parameter_file();
        if (path == "")
            return default_value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", path);

        found = 0;
        value = default_value;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%s %f", key, value);
            if (fields != 2)
                $fatal(1, "model: malformed line in %s: %s", path, line);
            if (key == name) begin
                found = 1;
                break;
            end
        end
        $fclose(handle);
        return found ? value : default_value;
    endfunction

    // Every name in the file must have been asked for, so a misspelt name fails the run.
    function automatic void check_names();
        string path, line, key;
        real   value;
        int    handle, fields, known;

        path = parameter_file();
        if (path == "")
            return;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%s %f", key, value);
            if (fields != 2)
                $fatal(1, "model: malformed line in %s: %s", path, line);
            known = 0;
            for (int i = 0; i < asked_count; i++)
                if (asked[i] == key)
                    known = 1;
            if (!known)
                $fatal(1, "model: unknown parameter %s in %s", key, path);
        end
        $fclose(handle);
    endfunction

endpackage
