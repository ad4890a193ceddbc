// ------------------------------------------------------------------------------
// table.cpp   Reader for ngspice wrdata tables
// ------------------------------------------------------------------------------
#include "table.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>

namespace meas {

const std::vector<double>& Table::column(const std::string& name) const
{
    auto found = columns.find(name);
    if (found == columns.end())
        throw MeasError("column " + name + " was not read");
    return found->second;
}

static std::string where(const std::string& path, long line)
{
    return path + ":" + std::to_string(line) + ": ";
}

static bool blank(const std::string& text)
{
    for (char c : text)
        if (!std::isspace(static_cast<unsigned char>(c)))
            return false;
    return true;
}

static std::vector<std::string> split(const std::string& text)
{
    std::vector<std::string> words;
    size_t position = 0;
    while (position < text.size()) {
        while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position])))
            ++position;
        size_t start = position;
        while (position < text.size() && !std::isspace(static_cast<unsigned char>(text[position])))
            ++position;
        if (position > start)
            words.emplace_back(text, start, position - start);
    }
    return words;
}

static bool parse_number(const std::string& word, double& value)
{
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0' && std::isfinite(value);
}

Table read_table(const std::string& path, const std::string& scale_name,
                 const std::vector<std::string>& wanted)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError(path + ": cannot open");

    // Header
    std::string line;
    long line_number = 0;
    bool have_header = false;
    while (!have_header && std::getline(file, line)) {
        ++line_number;
        have_header = !blank(line);
    }
    if (!have_header)
        throw MeasError(path + ": empty file");

    std::vector<std::string> names = split(line);
    double probe = 0;
    if (parse_number(names.front(), probe))
        throw MeasError(where(path, line_number) +
                        "no column names (write with set wr_vecnames)");
    if (names.front() != scale_name)
        throw MeasError(where(path, line_number) + "first column is " + names.front() +
                        ", expected " + scale_name);

    std::set<std::string> seen;
    for (const auto& name : names)
        if (!seen.insert(name).second)
            throw MeasError(where(path, line_number) + "column " + name +
                            " appears twice (write with set wr_singlescale)");

    // Wanted columns
    std::vector<int> slot(names.size(), -1);
    std::vector<std::vector<double>*> targets;
    Table table;
    for (const auto& name : wanted) {
        size_t index = 0;
        while (index < names.size() && names[index] != name)
            ++index;
        if (index == names.size())
            throw MeasError(path + ": no column named " + name);
        if (slot[index] < 0) {
            slot[index] = static_cast<int>(targets.size());
            targets.push_back(&table.columns[name]);
        }
    }

    // Rows
    std::vector<double> row(names.size());
    while (std::getline(file, line)) {
        ++line_number;
        if (blank(line))
            continue;

        std::vector<std::string> fields = split(line);
        if (fields.size() != names.size())
            throw MeasError(where(path, line_number) + std::to_string(fields.size()) +
                            " fields, expected " + std::to_string(names.size()));

        for (size_t index = 0; index < fields.size(); ++index)
            if (!parse_number(fields[index], row[index]))
                throw MeasError(where(path, line_number) + "not a number: " + fields[index]);

        if (!table.scale.empty() && row[0] < table.scale.back())
            throw MeasError(where(path, line_number) + scale_name + " goes backwards");

        table.scale.push_back(row[0]);
        for (size_t index = 0; index < row.size(); ++index)
            if (slot[index] >= 0)
                targets[slot[index]]->push_back(row[index]);
    }

    if (table.scale.empty())
        throw MeasError(path + ": no data rows");
    return table;
}

}  // namespace meas
